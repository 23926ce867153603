"""lacmix: measurements and scripts of the lacmix mixer macro."""
