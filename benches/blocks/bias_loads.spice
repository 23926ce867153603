* lacmix bias bench loads: what the bias cell's outputs see in the mixer,
* each through a 0 V meter. Included by the bias block benches, which name the
* cell's supply vsup and its output nets igm, iota and ivg.
* IGM into an NMOS diode: the Gm replica itself, four 3.2 um / 0.13 um fingers
* (gate near 0.5 V at 160 uA).
VMGM igm igmd 0
XLGM igmd igmd 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=4 m=1
* IOTA from a PMOS diode to VDD, like the OTA's tail mirror.
VMOTA iotad iota 0
XLOTA iotad iotad vsup vsup sg13_lv_pmos w=8u l=1u ng=2 m=1
* IVG from a 0.45 V source, the VG net.
VMVG ivgs ivg 0
VIVG ivgs 0 dc 0.45
