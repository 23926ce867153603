# lacmix

lacmix is a hard-macro downconversion mixer for the low-IF receiver of a
2.4 GHz radio (Bluetooth Low Energy and 802.15.4) on IHP SG13G2. It takes
2.40-2.48 GHz to a 4 MHz IF with at least 6 dB of conversion voltage gain,
from a 0.9-1.1 V supply over -20 to 85 C. It is an ac-coupled,
double-balanced folded-switching mixer: an NMOS common-source transconductor
with inductive source degeneration feeds its RF current through cap_cmim
coupling capacitors into a PMOS switching quad, whose DC comes from VDD
through fold inductors, so no two devices stand between the rails. An RC IF
load, whose common mode a single-stage PMOS-input OTA holds, and a
constant-gm bias with start-up and power-down complete it.

## Block diagram

```
 VDD ─────┬──────────────┬──────────────────────────────────────┐
          LFA (20 nH)     LFB (18 nH)                            │
 RFP ─Lg─┐│  Cc (cmim)    │                                       │
 RFN ─Lg─┤│  ┌──||──┐     │     LOP/LON ─Clo─┐                    │
     [lacmix_gm]─DP/DN─┘  └─SBP/SBN─[lacmix_quad]── IFP/IFN ──┬── IF amplifier
      │ Ls          ▲ IGM, PDX          ▲ VG (PMOS replica      │
     VSS            │                   │  + OTA correction) [lacmix_ifload]
                    │              [lacmix_ota] ◄── CMS = V_CM/3, VREF
              [lacmix_bias] ── IGM (sourced), IOTA, IVG (sunk), VREF, PDX, PDB ◄── PD
```

Leaf cells are hand-written xschem schematics in `cells/`; the top level is
`spice/lacmix.spice` (ports VDD VSS PD RFP RFN LOP LON IFP IFN), with the
lumped inductors (Q = 10 at 2.45 GHz, outside the drawn core) and a 0 V probe
in the bias cell's supply. PD high powers the macro down.

## Results

RESULTS_TABLE

## Use

On a fresh machine (the tools below are installed, `pip install -r
requirements.txt` done):

    make typ      # the whole mixer on transistors at tt, RF 2.454 GHz, LO 2.450 GHz
    make test     # known-answer tests of the measurements, then the sign-off run

`make corners` runs every row's bench at every corner of its row, `make mc`
the offset's 40 fixed-seed mismatch samples at ss_cold. `make layout`,
`make model` and `make datasheet` are not built yet: each says so and names
its pending item.

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem (netlists the
leaf cells at build time), Python 3 with the packages of `requirements.txt`,
and `signoff`, the project's sign-off. `make test` runs
`signoff run signoff/lacmix.toml`; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which CI prints: each unmet row with its best
figure and reason, and each part of the brief not built yet.

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | the five leaf cells (xschem) |
| `spice/` | the top level and the lumped inductor |
| `benches/` | one ngspice deck per row, the fixtures; `benches/blocks/` the block benches |
| `lacmix/` | measurements (`measure.py`) and the benches' post scripts (`post.py`) |
| `tests/` | known-answer tests; their inputs in `tests/cases/` |
| `signoff/` | the configuration, the specification's limits (locked copy) and the pending list |
| `docs/` | design notes (each failure, its cause and fix) and the review table |
