* lacmix bench fixtures (specification, how each row is measured, part 3).
* Nothing here is part of the macro, and no current drawn here is the macro's.

* The IF amplifier input pair that each IF pin drives: sg13_lv_pmos, W = 8 um
* in 4 fingers, L = 0.5 um, 50 uA ideal tail fed from the fixture's own supply
* VFIX (at {vdd}, a source of its own in each bench), drains to 10 kohm to VSS,
* and 100 fF of route from each IF pin to VSS.
.subckt lacmix_ifamp IFP IFN VFIX VSS
ITAIL VFIX TAIL 50u
XMA DA IFP TAIL VFIX sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMB DB IFN TAIL VFIX sg13_lv_pmos w=8u l=0.5u ng=4 m=1
RDA DA VSS 10k
RDB DB VSS 10k
CRP IFP VSS 100f
CRN IFN VSS 100f
.ends lacmix_ifamp

* The RF source: differential, 100 ohm (50 ohm from each side's EMF to its
* pin), sinusoidal, no DC. ARF is the peak EMF of one side: for P dBm
* available into 100 ohm the differential peak EMF is sqrt(8*100*P), so
* ARF = sqrt(800*10^((P-30)/10))/2. With ARF = 0 the source is quiet and its
* 50 ohm terminate the pins. ACM is each side's .ac magnitude (opposite phases).
.subckt lacmix_rfsrc RFP RFN VSS arf=0 frf=2.454e9 acm=0
VP EP VSS dc 0 ac {acm} 0 sin(0 {arf} {frf} 0 0 0)
VN EN VSS dc 0 ac {acm} 180 sin(0 {arf} {frf} 0 0 180)
RP EP RFP 50
RN EN RFN 50
.ends lacmix_rfsrc

* The LO source: differential trapezoid, 100 ohm (50 ohm each side), 50 %
* duty, 40 ps 10-90 % edges (a 50 ps 0-100 % ramp), f_LO = f_RF - 4 MHz. The
* differential EMF steps between -0.691 V and +0.691 V (0 dBm available into
* 100 ohm with these edges), so each side swings +-0.3455 V. ALO = 0 holds
* both EMFs at 0 V: the LO static in balance.
.subckt lacmix_losrc LOP LON VSS alo=0.3455 flo=2.450e9
VP EP VSS pulse({-alo} {alo} 0 50p 50p {0.5/flo-50p} {1/flo})
VN EN VSS pulse({alo} {-alo} 0 50p 50p {0.5/flo-50p} {1/flo})
RP EP LOP 50
RN EN LON 50
.ends lacmix_losrc

* The two-tone RF source: lacmix_rfsrc with a second sine in series on each
* side. 100 ohm differential (50 ohm from each side's EMF to its
* pin), no DC; ARF is one side's peak EMF for one tone (as lacmix_rfsrc, so each
* tone alone is P dBm available), the second tone scaled by ON2.
.subckt lacmix_rf2src RFP RFN VSS arf=0 f1=2.454e9 f2=2.455e9 on2=1
VP1 EP1 VSS dc 0 sin(0 {arf} {f1} 0 0 0)
VP2 EP EP1 dc 0 sin(0 {arf*on2} {f2} 0 0 0)
VN1 EN1 VSS dc 0 sin(0 {arf} {f1} 0 0 180)
VN2 EN EN1 dc 0 sin(0 {arf*on2} {f2} 0 0 180)
RP EP RFP 50
RN EN RFN 50
.ends lacmix_rf2src
