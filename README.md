# Nyara

Nyara is a Python library that draws SKY130 analog layout primitives with
gdstk. Every primitive is written as a GDS cell, a SPICE subcircuit and a pin
list, and each is clean in DRC and LVS on its own. The library is proved on the
analog half of a digital-LDO droop detector: a constant-gm bias with native
cascodes and start-up feeds a two-stage continuous-time comparator with 3-bit
tail trims, which asserts DROOP when VREG falls below VREF_DROOP = 750 mV, at
VIN from 1.2 V down to 0.9 V.

## 1 Primitives

The first family is the multi-finger MOS. It draws sky130_fd_pr__nfet_01v8_lvt,
sky130_fd_pr__pfet_01v8_lvt and the native sky130_fd_pr__nfet_03v3_nvt, with
the native marked by nsdm, lvtn, hvi and lvid together. Each cell carries its
own tap ring, which is the body's only tie. Dummies sit on their own diffusion
islands at both ends with every terminal on the body, so LVS drops them.

The parameters are given in microns and must lie on the 5 nm grid.

| Parameter | Meaning | Limit |
|---|---|---|
| device | kit device name, with or without the sky130_fd_pr__ prefix | the three devices above |
| w | finger width | 0.42 um or more |
| l | gate length | 0.35 um or more (lvt), 0.5 um to 0.9 um (native) |
| fingers | gate fingers | 1 or more |
| dummies | dummy gates at each end | 0 or more |
| sd_columns | contact columns in each source and drain | 1 to 4 |
| bus | width of the met1 source and drain buses | 0.23 um or more |
| ring_width | width of the body ring's tap | 0.17 um or more |
| deep_nwell | sets an n-channel device's p-well in deep n-well | n-channel devices only |
| well_ring | width of the n-well ring over the deep n-well edge | 1.43 um or more |

The ports are D (drain bus, met1), G (gate pad, met1), S (source bus, met1) and
B (bottom of the met1 ring). The netlist gives one kit device with W as the
total width, L and nf.

The body ring comes from the tap_ring module, which also draws a ring on its
own around any opening. A p-tap ring ties a p-well and an n-tap ring sits in
its own n-well. With the deep n-well option the p-tap ring sits inside an
n-well ring that overlaps the deep n-well edge by 0.4 um outside and 1.03 um
inside, and the n-well ring's own n-tap is the port NW. The isolated p-well is
then tied only through its ring. A ring holds no device, so each ring kind is
signed off around a one-finger mos whose body ties only through it.

```python
from nyara.primitives.mos import mos

cell = mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1)
cell.write_views("build")   # build/gds, build/spice, build/pins
```

## 2 Building and Testing

The project needs the installed sign-off command `signoff`, together with
Magic, netgen, KLayout, ngspice and the sky130A process kit under $PDK_ROOT.
`signoff` judges every layout and figure, and only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in signoff/pending.

| Command | Does |
|---|---|
| `make` | creates .venv, builds every GDS, netlist and pin list into build/, and runs `signoff run` on every configuration in signoff/ |
| `make test` | runs pytest, then `make` |
| `make bench` | times the generation of every catalogued cell |

Only signoff/primitives.toml exists so far. The detector's configuration,
signoff/droop_detector.toml, is written with the bias cell.

## 3 CI Time

CI runs .ci/run, which installs what it uses, calls `make test`, prints the
open items and fails on a verdict of SIGNOFF FAIL or ERROR. The table below was
measured on a clean clone with an empty HOME, with every step pinned to two of
the machine's eight cores by taskset.

| Step | Seconds |
|---|---|
| .venv and packages | 19.3 |
| pytest | 0.5 |
| views of 8 cells | 0.2 |
| signoff run signoff/primitives.toml, with 2 faults | 13.4 |
| whole .ci/run | 39 |

## 4 Generation Time

The table gives the median time to draw a cell and write its three views, over
7 runs, from `taskset -c 2 make bench` on one core of this machine.

| Cell | Milliseconds |
|---|---|
| mos_nlvt_w1p0_l0p35_f4_d1 | 3.8 |
| mos_nlvt_w1p0_l1p0_f4_d1 | 4.1 |
| mos_nlvt_w0p42_l0p35_f1_d0 | 2.0 |
| mos_nlvt_w1p0_l0p35_f4_d1_c2 | 4.5 |
| mos_plvt_w1p0_l0p35_f4_d1 | 3.7 |
| mos_plvt_w2p0_l1p0_f2_d2 | 2.7 |
| mos_nnvt_w1p0_l0p5_f4_d1 | 2.4 |
| mos_nnvt_w2p0_l0p9_f2_d0 | 1.9 |

## 5 Drive After Extraction

The stretch row mos_drive compares the extracted drain current of $mos_cell
with that of the kit device drawn alone, with gate and drain at VIN. Magic
gives each n-diffusion contact 185 Ohm and each p-diffusion contact 585 Ohm,
so the ratio falls with current density. The figures below come from
`signoff sim signoff/primitives.toml mos` over all seven corners at 0.9 V and
1.2 V, with the deck pointed at each cell in turn.

| Cell | Worst ratio | Where |
|---|---|---|
| mos_nlvt_w1p0_l1p0_f4_d1 ($mos_cell) | 0.970 | ss_cold, 1.2 V |
| mos_nlvt_w1p0_l0p5_f4_d1 | 0.952 | ss_cold, 1.2 V |
| mos_nlvt_w1p0_l0p35_f4_d1_c2 | 0.945 | ss_cold, 0.9 V |
| mos_nlvt_w1p0_l0p35_f4_d1 | 0.940 | ss_cold, 0.9 V |
| mos_nlvt_w2p0_l0p35_f4_d1 | 0.928 | ss_cold, 1.2 V |
| mos_nlvt_w0p5_l0p35_f8_d1 | 0.890 | ss_cold, 0.9 V |

The minimum-length sizes miss 0.95 at ss_cold. The detector's devices carry a
few microamps, where the drop in the straps is negligible.
