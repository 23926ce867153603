* ----------------------------------------------------------------------------
* bias_loads.spice   the bias cell's loads as in the mixer
* ----------------------------------------------------------------------------
* Each output goes through a 0 V meter. The including bench names the cell's
* supply vsup and its outputs igm, iota and ivg.

* IGM into the Gm replica diode, gate near 0.5 V at 160 uA
VMGM  igm   igmd  0
XLGM  igmd  igmd  0    0    sg13_lv_nmos w=12.8u l=0.13u ng=4 m=1
* IOTA from a PMOS diode to VDD, as the OTA's tail mirror
VMOTA iotad iota  0
XLOTA iotad iotad vsup vsup sg13_lv_pmos w=8u l=1u ng=2 m=1
* IVG from 0.45 V, the VG net
VMVG  ivgs  ivg   0
VIVG  ivgs  0     dc 0.45
