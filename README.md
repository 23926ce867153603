# lacmix

lacmix is a hard-macro downconversion mixer for the low-IF receiver of a
2.4 GHz radio (Bluetooth Low Energy and 802.15.4) on IHP SG13G2. It converts
2.40-2.48 GHz to a 4 MHz IF with at least 6 dB of conversion voltage gain,
from a 0.9-1.1 V supply over -20 to 85 C.

The mixer is an ac-coupled, double-balanced folded-switching design. An NMOS
common-source transconductor with inductive source degeneration feeds its RF
current through cap_cmim coupling capacitors into a PMOS switching quad. The
quad takes its DC from VDD through fold inductors, so no two devices stand
between the rails. An RC IF load, whose common mode is held by a
single-stage PMOS-input OTA, and a constant-gm bias with start-up and
power-down complete the macro.

## 1. Getting started

On a fresh clone, two commands build and check the macro:

    make typ     # sets up build/venv from requirements.txt with the system Python, then runs the whole mixer at tt on transistors
    make test    # the known-answer tests, each drawn cell's sign-off, then the macro's sign-off

`make typ` runs RF at 2.454 GHz and LO at 2.450 GHz. Every sign-off run
ends with its verdict as its last line, and only a last line `SIGNOFF PASS`
is signed off. The tools that must be installed are listed in section 8.

## 2. Block diagram

```
 VDD ─────┬──────────────┬──────────────────────────────────────┐
          LFA (28 nH)     LFB (26 nH)                            │
 RFP ─Lg─┐│  Cc (cmim)    │                                       │
 RFN ─Lg─┤│  ┌──||──┐     │     LOP/LON ─Clo─┐                    │
     [lacmix_gm]─DP/DN─┘  └─SBP/SBN─[lacmix_quad]── IFP/IFN ──┬── IF amplifier
      │ Ls          ▲ IGM, PDX          ▲ VG (PMOS replica      │
     VSS            │                   │  + OTA correction) [lacmix_ifload]
                    │              [lacmix_ota] ◄── CMS = V_CM, VREF
              [lacmix_bias] ── IGM (sourced), IOTA, IVG (sunk), VREF, PDX, PDB ◄── PD
```

The leaf cells are xschem schematics. The top level (ports VDD VSS PD RFP
RFN LOP LON IFP IFN) holds the drawn core lacmix_core, which joins the five
cells. Around the core it places the lumped inductors (Q = 10 at 2.45 GHz,
outside the drawn core) and a 0 V probe in the bias cell's supply. PD high
powers the macro down, and the LO may keep running then.

The IF common mode follows what the IF amplifier can take. The OTA holds it
at VREF, which lacmix_bias makes as VDD less the source-gate voltage of a
PMOS replica of the IF amplifier's input device, less a margin set by a
resistor ratio. The IF common mode sits at 0.15 V at 0.9 V, slow and cold,
and rises to 0.39 V at 1.1 V, fast and hot, where the quad's larger DC buys
linearity. On release from power-down, a timed assist in lacmix_bias pulls
the switches' gate bias VG most of the way from VDD, so the macro wakes in
0.14-0.28 us.

## 3. The drawn core

Every cell is drawn by one Magic Tcl script with the kit's device
generators. Each cell's placement and straight wires are in a script of its
own, and the core script places the five cells in one top cell, lacmix_core,
and joins them with straight wires (no router). Each cell and the core have
their own sign-off configuration, which holds DRC with the kit's KLayout
deck, LVS, extraction of capacitance and a row on the cell alone. The core's
configuration also judges its LEF abstract, which the same Magic run writes
(`make lef`), and compares the committed copy with the one just built.

The macro's sign-off simulates the assembled core from its extraction after
lacmix.merge has cleaned it up. The fingers that stand in parallel are
joined into one device, couplings under 1 fF that join no two ports are
moved to VSS, and inert dummies are left out. A cell's block bench simulates
the cell's own extraction.

The drawn cells and their sizes are listed below.

| Cell | Size | What the drawing holds |
|---|---|---|
| lacmix_core | 357 x 277 um | the five cells; transconductor over the quad, drains onto Cc; RF pins on the top edge, LO on the bottom, IF on the left, PD and VDDB on the right; substrate ring on VSS |
| lacmix_gm | 157 x 57 um | M1/M2 interdigitated in one row, the replica's four fingers in two pairs about its centre, end dummies; CB/CX cap pairs and the gate-feed rsil mirrored |
| lacmix_quad | 104 x 108 um | the 16 switch units and 2 dummies in one row, X A B D C C D B A \| A B D C C D B A X, the replicas and the power-down short at the centre; Cc and Clo pairs mirrored; VDD-shielded signal tracks; substrate ring on VSS |
| lacmix_ifload | 91 x 76 um | R_a and the sense pair as interleaved rsil bars across the width (2 and 4 a side, A B B A, end dummies); C_L as two anti-parallel halves and the CCP/CCN pair, mirrored about the centre line |
| lacmix_ota | 130 x 86 um | the input pair common-centroid (A B B A A B B A with dummies), the 6:1 NMOS mirrors interdigitated about the pair's centre line, MP5/MP6 interdigitated; the two 6 pF compensation capacitors; pins on the outline |
| lacmix_bias | 127 x 51 um | the PMOS mirror in one 86-finger row with every device's centroid on its centre; the NMOS mirror with MN1 between MN2's halves; RM1/RM2 interleaved in one array of equal bars; RS as five straight bars |

The core's pins are listed below in the order of its subcircuit. The gate,
degeneration and fold inductors and the bias probe join them at the top
level.

| Pin | Edge | Layer | Joins |
|---|---|---|---|
| VDD | bottom | Metal5 | supply, 0.9-1.1 V |
| VDDB | right | Metal3 | bias cell's supply, to VDD through the bias probe |
| VSS | bottom (ring) | Metal1 | ground |
| PD | right | Metal3 | power-down, high asserted |
| GP, GN | top | Metal5 | gate inductors Lg from RFP, RFN |
| SP, SN | top | Metal3 | degeneration inductors Ls to VSS |
| DP, DN | top | TopMetal1 | fold inductors LFA to VDD |
| SBP, SBN | top | Metal5 | fold inductors LFB to VDD |
| LOP, LON | bottom | TopMetal1 | LO |
| IFP, IFN | left | Metal3 | IF amplifier's input |

![lacmix_core](doc/layout_lacmix_core.png)
![lacmix_gm](doc/layout_lacmix_gm.png)
![lacmix_quad](doc/layout_lacmix_quad.png)
![lacmix_ifload](doc/layout_lacmix_ifload.png)
![lacmix_ota](doc/layout_lacmix_ota.png)
![lacmix_bias](doc/layout_lacmix_bias.png)

The pictures are written by `$PYTHON_EXE layout/png.py` from the GDS that
`make gds` draws. GDS is never committed.

## 4. Results

Every figure in this section is from one run on the assembled core. The
macro's rows simulate lacmix_core from signoff's extraction of its layout
(capacitance only, through lacmix.merge), with the top level's inductors and
bias probe around it. The block rows bias_startup, bias_wake and bias_ramp
simulate the bias cell alone from its own extraction. The table is written
by `python3 -m lacmix.results build/signoff/lacmix/spec/values.csv RUN` from
that run's values. The gain is the worst over f_RF = 2.400, 2.454 and
2.480 GHz at each corner.

The model rows come from the model bench, which fits the Verilog-A model
from block runs at each corner (each cell on its own extraction) and runs
the transistors' own conversion gain on the assembled core beside the
model's. model_agreement is |G_model - G_transistors| at 2.454 GHz. iip3 and
noise_figure are the model's, and the noise figure is an estimate from
.noise on the blocks with the LO static and one switch pair on. In this run
both stretch rows are met. The noise figure estimate is 13.93 dB at worst
(ss_hot, against 14 dB) and the IIP3 is 0.67 dBm at worst (ss_hot).

The run was `bash .ci/run` with an empty HOME and a minimal PATH on a
clean clone of commit 538918c, on 2026-12-24. Its `make test` runs the
known-answer tests and each drawn cell's and the core's configuration, each
ending SIGNOFF PASS, then `signoff run signoff/lacmix.toml`. The verdict was
SIGNOFF PASS with 28 of 28 rows, in 2802 s on 8 cores, on the assembled core
extracted. It printed 321.2 core-minutes, over the budget of 180 (pending
list), where the same decks printed 178.4 at c98e015. The table below gives
each row's limit and worst value at each corner. It is identical to that of
c98e015, before the house style and the model's wake-up.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| conversion_gain | >= 6 dB | 9.65 | 7.918 | 10.1 | 10.5 | 8.067 |
| compression | <= 1 dB | 0.09399 | 0.1702 | 0.2837 | 0.06802 | 0.04666 |
| rf_match | <= -8 dB | -22.78 | -14.59 | -13.84 | -15.21 | -13.92 |
| if_offset | sigma <= 8 mV over 40 seeds |  | 0.2796 |  |  |  |
| wake_up | <= 1.5 us | 0.1616 | 0.2843 | 0.2224 | 0.1361 | 0.1402 |
| cm_phase_margin | >= 55 deg | 75.09 | 88.96 | 82.88 | 62.28 | 69.63 |
| active_power | <= 4.4 mW | 2.729 |  |  |  |  |
| powerdown_current | <= 2 uA |  |  |  | 0.8648 |  |
| model_agreement | <= 0.5 dB | 0.001628 | 0.03086 | 0.02169 | 0.02724 | 0.00866 |
| iip3 | >= 0 dBm (stretch) | 2.145 | 1.407 | 0.6659 | 3.969 | 6.122 |
| noise_figure | <= 14 dB (stretch) | 12.87 | 13.08 | 13.93 | 12.93 | 12.38 |
| bias_startup (project's own) | >= 10 uA | 253.6 | 192.9 | 192.6 | 329.3 | 345.1 |
| bias_wake (project's own) | <= 0.3 us | 0.12 | 0.1755 | 0.1175 | 0.0815 | 0.09 |
| bias_ramp (project's own) | >= 10 uA | 255.1 | 194.4 | 193.7 | 330.8 | 346.9 |
| pd_lo_current (project's own) | <= 20 uA |  |  |  | 1.622 |  |
| pd_lo_vmax (project's own) | <= 1.32 V |  |  |  | 1.245 |  |
| fold_tank (project's own) | >= 2.35 and <= 2.55 GHz | 2.445 | 2.43 | 2.425 | 2.45 | 2.425 |
| gain_budget (project's own) | >= 7.5 dB | 9.65 | 7.918 | 10.1 | 10.5 | 8.067 |
| compression_budget (project's own) | <= 0.5 dB | 0.09399 | 0.1702 | 0.2837 | 0.06802 | 0.04666 |
| s11_budget (project's own) | <= -10 dB | -22.78 | -14.59 | -13.84 | -15.21 | -13.92 |
| if_amp_headroom (project's own) | >= 0.1 V | 0.1619 | 0.1197 | 0.1174 | 0.1993 | 0.1965 |
| if_amp_headroom_large (project's own) | >= 0.1 V | 0.1498 | 0.1046 | 0.1013 | 0.1918 | 0.1916 |
| if_amp_headroom_max (project's own) | <= 0.2 V | 0.1619 | 0.1198 | 0.1185 | 0.1993 | 0.1965 |
| linearity_budget (project's own) | <= 0.25 dB | 0.09399 |  |  | 0.06802 | 0.04666 |
| linearity_ss_cold (project's own) | <= 0.176 dB |  | 0.1702 |  |  |  |
| linearity_ss_hot (project's own) | <= 0.36 dB |  |  | 0.2837 |  |  |
| cm_ugf (project's own) | >= 3 and <= 15 MHz | 6.603 | 3.273 | 3.249 | 10.62 | 11.49 |
| cm_pm_budget (project's own) | >= 60 deg | 75.09 | 88.96 | 82.88 | 62.28 | 69.63 |
| ota_pair_vsd (project's own) | >= 0.15 V | 0.3262 | 0.2285 | 0.2423 | 0.4292 | 0.419 |
| if_offset_mean (project's own) | mean >= -1 and <= 1 mV over 40 seeds |  | -0.003218 |  |  |  |

The same run gives these side figures. With the LO running, the IF common
mode lies between 0.151 V (ss_cold) and 0.387 V (ff_hot), and VG between
0.555 and 0.752 V (0.344-0.593 V static). The common-mode loop crosses at
3.25-11.49 MHz. The supply current with PD asserted and the LO running is
1.62 uA at ff_hot. In power-down with the LO running, the largest voltage
across two terminals of any sg13_lv device is 1.245 V.

Five planted faults are caught. The missing start-up, planted in the bias
cell's schematic and drawing alike, is caught by bias_wake, and the LFB
value typed as 36 nH by fold_tank, both in the macro's configuration. The
reversed common-mode feedback is caught by ota_gm and the missing VG pull-up
by ota_pd_pullup, both in the OTA's configuration. One switch's gate drawn
on the wrong LO line is caught by LVS in the quad's configuration.

Beyond the rows, the datasheet's runs compare the model with the
transistors at tt (`make datasheet`, extracted core). The transistors' IIP3
reads 2.40-2.69 dBm at -35 to -25 dBm a tone and their P1dB -2.12 dBm. The
model reads 2.14 dBm and -7.01 dBm, so its P1dB stands in the pending list.
The model's wake-up is within 20 % of the transistors' at every corner
(0.86 to 1.05 of it). The transistors' P1dB over the corners and their
IIP3 at ss_hot are in the datasheet and in the design notes, section 14.

The cells' and the core's own configurations ran in the same run at tt,
ss_cold and ff_hot. Each ended SIGNOFF PASS with DRC, LVS and extraction
clean, and the core's LEF rebuilt and compared as well. Their rows are
listed below.

| Cell | Area | Wiring | Row | Worst value | Limit |
|---|---|---|---|---|---|
| lacmix_core | 98711 um2 | 2108 fF | core_supply_current | 3.87 mA (ff_hot) | 1.3 to 4.0 mA |
| lacmix_gm | 8882 um2 | 247 fF | gm_current | 0.730 mA (ss_cold) | 0.5 to 1.3 mA |
| lacmix_gm | | | gm_current_spread | 5.5 % sigma/mean, 20 seeds (ss_cold) | <= 6 % |
| lacmix_quad | 11232 um2 | 502 fF | quad_switch_current | 304.8 uA (ss_cold) | 270 to 370 uA |
| lacmix_ifload | 6939 um2 | 349 fF | ifload_pole | 25.81 MHz (ss_cold) | 18 to 45 MHz |
| lacmix_ota | 11188 um2 | 189 fF | ota_gm | 649 uS (ff_hot) | 500 to 1000 uS |
| lacmix_ota | | | ota_pd_pullup | 182 uA (ss_cold) | >= 50 uA |
| lacmix_bias | 6502 um2 | 621 fF | bias_igm | 109.8 uA (ss_cold) | 100 to 250 uA |

## 5. Datasheet

The datasheet is [doc/datasheet.md](doc/datasheet.md), generated by
`make datasheet`. It has six sections: description and block diagram, pins,
operating conditions, electrical characteristics (minimum and maximum over
the sign-off's corners, typical at tt, each with its run), typical curves,
and layout and integration.

`make datasheet` reads the sign-off runs in build/signoff/lacmix and
build/signoff/lacmix_core and makes them first where they are missing. Its
own runs, all on the extracted core, go to build/datasheet and are listed
below.

| Run | What it measures |
|---|---|
| psweep, psweep_slow | gain from -30 to +3 dBm at every corner, for P1dB; the slow corners settle 2 us |
| band | gain at 2.42, 2.44 and 2.46 GHz at tt |
| supply_temp | gain at 0.9 and 1.1 V and at -20 and 85 C, typical process |
| twotone_tt, twotone_ss_hot | IIP3 at -35, -30 and -25 dBm a tone, with the one-tone numerical floor |
| iip2 | IIP2 from the 1 MHz beat over 10 fixed mismatch seeds at tt |
| model | the model bench at tt with its power, band, two-tone and wake-up sweeps |

Last, `python3 -m lacmix.datasheet` writes the datasheet and its plots
(doc/ds_*.png), each tagged model, schematic or extracted. The runs take
about 410 core-minutes besides the sign-off. `SIGNOFF_JOBS=N` gives each
`signoff sim` N cores, and the runs can then go side by side
(`make -j 2 SIGNOFF_JOBS=4 datasheet`).

## 6. Other targets

The other make targets are listed below.

    make corners     # every row's bench at every corner of its row
    make mc          # the offset's 40 fixed-seed mismatch samples at 0.9 V, slow, -20 C
    make layout      # Magic draws the cells and the core, then the DRC, LVS, extraction and row of each and the core's LEF
    make lef         # copies the core's LEF just written to lef/lacmix_core.lef
    make coupling    # the core's couplings from DP, DN, SBP, SBN to the LO and IF nets, and its area
    make model       # fits the Verilog-A model from block runs at every corner, against the transistors
    make datasheet   # the datasheet and its plots, each tagged model, schematic or extracted
    make release     # signoff run --release on every configuration
    make crossings   # the blocks' short benches and one gain run at the ten crossings of the corners (outside CI)

`make model` compiles the Verilog-A model with OpenVAF, for the generic
x86-64 target, into build/model/lacmix.osdi and runs the model bench at
every corner. Each corner's fitted parameters are written to its run folder
as fit.json and lacmix_CORNER.model, a .model card for the `lacmix` module.

lacmix has no logic beyond the power-down inverters inside the bias cell,
so it has no synthesis or OpenROAD flow.

## 7. Behavioural model

The model can stand in for the transistors in an SoC simulation. Load
build/model/lacmix.osdi (`pre_osdi` or `osdi` in ngspice) and instance it
as `N1 VDD VSS PD RFP RFN LOP LON IFP IFN lacmix_tt`, with the card of the
corner wanted. It carries the RF port's impedance over the band, the
transconductance and its compression, the fold tank, and the switching as
the tanh of the LO pin voltage. It also carries the switches' compression,
the IF load with its pole and common mode, a static offset, power-down, the
supply current, and the mixer's own IF noise as a white source (in a .noise
at its operating point).

The model also wakes as the transistors do. After PD falls, four
continuous-time states follow the bias core's start-up, the wake-up assist,
VG's fall and the OTA's sensed common mode, and the IF common mode follows
VG. Its wake-up is within 20 % of the transistors' at every corner, and
the datasheet gives both. Its IIP3 is within 1 dB of the transistors' at
tt, but it compresses about 5 dB earlier (signoff/pending).

## 8. Tools the project needs

The project needs the tools below.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, with the IHP SG13G2 kit under `$PDK_ROOT` |
| xschem | netlists the leaf cells at build time |
| Magic | draws the cells and the core |
| KLayout | signoff's DRC; its Python module draws the layout pictures |
| Python 3 | measurements and tests, with the packages of requirements.txt |
| OpenVAF | compiles the Verilog-A model |
| `signoff` | the project's sign-off tool |

`make test` runs `signoff run` on each drawn cell's configuration and then
`signoff run signoff/lacmix.toml`. The last line of each run is its verdict,
and only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in the pending list (signoff/pending), which
CI prints. The list gives each unmet row with its best figure and reason,
and each part of the specification not built yet.

## 9. Layout of the repository

The folders hold the following.

| Folder | What |
|---|---|
| `cells/` | the five leaf cells (xschem) |
| `spice/` | the top level (inductor values, the bias probe), the core's subcircuit and the lumped inductor |
| `layout/` | the Magic script of the core and its assembly, one file a cell, and the pictures' generator; `lef/` the core's LEF (generated) |
| `benches/` | one ngspice deck per row, the fixtures; `benches/blocks/` the block benches |
| `model/` | the Verilog-A model (`lacmix.va`) and the model bench (`fit.py`) |
| `lacmix/` | measurements (`measure.py`), the benches' post scripts (`post.py`), the two-tone and P1dB (`twotone.py`), the model fit's arithmetic (`modelfit.py`), the datasheet's generator (`datasheet.py`), the README's table (`results.py`), the extraction's finger joining (`merge.py`), the loop bench's cut (`breakloop.py`) and the core's couplings (`coupling.py`) |
| `tests/` | known-answer tests; their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the configuration, each drawn cell's configuration and the corners they include (`include/`), the specification's limits (locked copy) and the pending list |
| `crossings/` | the crossings' configuration (`make crossings`, outside CI) |
| `doc/` | the datasheet (generated), the design notes (each failure, its cause and fix) and the design review table |
