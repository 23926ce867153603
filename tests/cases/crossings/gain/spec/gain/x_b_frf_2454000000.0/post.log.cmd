cd /work && python3 -m lacmix.post gain
