* ----------------------------------------------------------------------------
* fixtures.spice   bench sources and the IF amplifier fixture
* ----------------------------------------------------------------------------
* Nothing here is part of the macro, and no current drawn here is the macro's.

* ----------------------------------------------------------------------------
* IF amplifier input pair
* ----------------------------------------------------------------------------
* VFIX is the fixture's own supply at {vdd}, a source of its own in each bench.
.subckt lacmix_ifamp IFP IFN VFIX VSS
ITAIL VFIX TAIL 50u
XMA   DA   IFP  TAIL VFIX sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMB   DB   IFN  TAIL VFIX sg13_lv_pmos w=8u l=0.5u ng=4 m=1
RDA   DA   VSS  10k
RDB   DB   VSS  10k
* route from each IF pin
CRP   IFP  VSS  100f
CRN   IFN  VSS  100f
.ends lacmix_ifamp

* ----------------------------------------------------------------------------
* RF source, 100 ohm differential
* ----------------------------------------------------------------------------
* ARF is one side's peak EMF: ARF = sqrt(800*10^((P-30)/10))/2 for P dBm
* available. ARF = 0 leaves the 50 ohm terminating the pins. ACM is each
* side's .ac magnitude, in opposite phases.
.subckt lacmix_rfsrc RFP RFN VSS arf=0 frf=2.454e9 acm=0
VP EP VSS dc 0 ac {acm} 0   sin(0 {arf} {frf} 0 0 0)
VN EN VSS dc 0 ac {acm} 180 sin(0 {arf} {frf} 0 0 180)
RP EP RFP 50
RN EN RFN 50
.ends lacmix_rfsrc

* ----------------------------------------------------------------------------
* LO source, 100 ohm differential trapezoid
* ----------------------------------------------------------------------------
* 50 % duty, 40 ps 10-90 % edges (50 ps ramps). The differential EMF steps
* between -0.691 V and +0.691 V, 0 dBm available with these edges. ALO = 0
* holds the LO static in balance.
.subckt lacmix_losrc LOP LON VSS alo=0.3455 flo=2.450e9
VP EP VSS pulse({-alo} {alo} 0 50p 50p {0.5/flo-50p} {1/flo})
VN EN VSS pulse({alo} {-alo} 0 50p 50p {0.5/flo-50p} {1/flo})
RP EP LOP 50
RN EN LON 50
.ends lacmix_losrc

* ----------------------------------------------------------------------------
* two-tone RF source
* ----------------------------------------------------------------------------
* As lacmix_rfsrc with a second sine in series on each side, so each tone
* alone is P dBm available. ON2 scales the second tone.
.subckt lacmix_rf2src RFP RFN VSS arf=0 f1=2.454e9 f2=2.455e9 on2=1
VP1 EP1 VSS dc 0 sin(0 {arf} {f1} 0 0 0)
VP2 EP  EP1 dc 0 sin(0 {arf*on2} {f2} 0 0 0)
VN1 EN1 VSS dc 0 sin(0 {arf} {f1} 0 0 180)
VN2 EN  EN1 dc 0 sin(0 {arf*on2} {f2} 0 0 180)
RP  EP  RFP 50
RN  EN  RFN 50
.ends lacmix_rf2src
