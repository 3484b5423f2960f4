# Margin model

The margin model (`model/`, command bench `model`) estimates the read, write and hold margins of
one bitcell over mismatch, and their failure probability against supply, from a few nominal
ngspice runs of `st_half` at the bench's corner. It stands in for Monte Carlo runs far out in the
tails, where 40 seeds say nothing.

Each margin has two lobes. For the read and hold SNM they are the two lobes of the butterfly
(Seevinck's largest squares, found by `mystram/snm.py`), and for the write trip they are the bl
and br sides. Each lobe L is taken as a normal variable. Its mean is the nominal lobe, fitted
across supply. Its variance is

    sigma_L^2 = sum over devices i and parameters p of (dL/dp_i)^2 sigma_p,i^2

over the ten devices of the cell and their `delvto`, `factuo`, `w` and `l`. The cell's margin is
the smaller lobe, min(L1, L2). The two lobes share every device, so they are correlated, with
covariance sum (dL1/dp_i)(dL2/dp_i) sigma_p,i^2. The read lobes come out anti-correlated (rho
about -0.35 at 0.665 V), as do the hold lobes, and the write sides correlated (about +0.5).

## Running it

signoff runs the model at every corner as bench `model`:

    signoff sim signoff/mystram.toml model --corner tt

It works in the run folder, prints its figures as `name = number` and exits non-zero when ngspice
reports an error, or when an output file is missing, garbled, cut short or has its columns
swapped. It took 71 to 106 CPU-seconds a corner on this machine (2026-12-25, by the machine's
load), in three ngspice processes of one thread each that run side by side.
`make pfail` draws `doc/pfail.png` at the worst corner, with the transistors' 40-seed rows on it.

## Block runs

Three ngspice decks are run, one process each, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.
Every deck loops over the supplies 0.3, 0.4, 0.5, 0.6, 0.8, 0.9, 1.0, 1.1 and 1.2 V. 0.7 V is left
out, so the 0.7 V figures are predictions. At each supply the nominal circuit is run once, then
once for each device parameter moved up by two of its sigmas with `alter` on the PSP instance
inside the PDK's MOS subcircuit (for example `@n.xh.xnl2.nsg13_lv_nmos[delvto]`). All four
parameters can be altered there, and an altered `w` gives the same curve as a netlist width.

| deck | circuit | sweep | runs a supply |
|---|---|---|---|
| `model_read.sp` | one open-loop `st_half`, WL and BL at the supply, 1 fF on q | input 0 to supply and back, 10 s each way | 21 |
| `model_hold.sp` | one open-loop `st_half`, WL and BL at 0 V | as read | 21 |
| `model_write.sp` | two `st_half` cross-coupled, WL at the supply | br from 0 V to the supply, then bl down to 0 V, DC steps of 1 mV | 41 |

The butterflies are slow transients, as in the `read_snm` and `hold_snm` benches, because a DC
sweep of a Schmitt half can land on its unstable middle branch. The second half of the cell is
the same subcircuit on the same input, so a moved device in half 2 gives the curve that the same
device gives in half 1, paired the other way round. The write sweep starts with br at 0 V, where
q = 1 is the only state, and by the cell's mirror symmetry a device of `xr` moves the br side as
its twin in `xl` moves the bl side.

## Supplies where the cell fails

Each output file is checked before the lobes are taken from it. The run fails when the input of
a butterfly is not a triangle from 0 V to the supply and back, when an output leaves the rails,
when a half's output rises from the low end of its input to the high end (columns swapped or the
curve inverted), or when bl does not fall steadily from the supply in a write sweep. It also
fails when no write sweep of the deck holds q = 1 as bl starts to fall, because every file comes
from one `wrdata` line, so q and qb are swapped.

What the cell itself does is the margin. A supply at which any run, nominal or with a device
moved, gives no butterfly (no inverter's transfer, no open lobe, a third stable point) or no clean
write (the cell left at q = 0 before bl falls, never written, or drifting through its metastable
point) is a failed supply. It is named in the log, its margin is 0 and its P_fail 1 in
`model_curve.csv`, and a fit never reaches over it. The lobes are fitted over each run of at
least four consecutive supplies with no failure between them. A printed supply that no fit
reaches (it lies next to a failed supply, or its run of supplies is too short) scores a margin of
0 and a P_fail of 1, and its lobe sigma and correlation are not printed. A supply with lobes that
no fit uses is counted in `supplies_dropped`, which row `model_supplies_dropped` holds to 0 at
every corner.

## Mismatch

The one-sigma figures are typed in from the IHP SG13G2 ngspice model library, section "ngspice
mismatch parameters" of its low-voltage MOS mismatch file. `delvto` and `factuo` scale with
1/sqrt(W L), W and L in um. The pytest cases of `tests/test_model.py` hold these figures, each
device's sigma worked by hand, the two-sigma steps, and the lobe sigma that a known set of
sensitivities must give.

| parameter | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| `delvto` | 3.9 mV um | 2.2 mV um |
| `factuo` | 0.005 um | 0.0033 um |
| `w` | 4 nm | 4 nm |
| `l` | 2 nm | 2 nm |

## Statistics

The lobes' means, sigmas and correlation are each fitted across supply by a least-squares
polynomial of degree 4. The mean and sigma of min(L1, L2) follow Clark's closed forms for the
smaller of two correlated normal variables, and the printed mean - 3 sigma is taken from them,
as the locked rows take it from 40 seeds. The failure probability is

    P_fail = P(min(L1, L2) < 0) = Phi(-a1) + Phi(-a2) - Phi2(-a1, -a2; rho),  a = mu / sigma

with the bivariate normal Phi2 integrated by Gauss-Legendre quadrature, all in log space. A
P_fail below 1e-99 prints as 1e-99.

## Printed figures

| figure | meaning |
|---|---|
| `read_snm_mean_0v7_mv`, `read_snm_mean_0v665_mv` | mean read SNM of the cell |
| `read_snm_3s_0v665_mv`, `read_snm_3s_0v7_mv` | read SNM, mean - 3 sigma |
| `pfail_read_0v665`, `pfail_read_0v7` | P(read SNM < 0) |
| `write_trip_*`, `pfail_write_*` | the same for the write trip, at 0.7 and 0.665 V |
| `hold_snm_*`, `pfail_hold_*` | the same for the hold SNM, at 0.4 and 0.3 V |
| `*_lobe_sigma_*_mv`, `*_lobe_rho_*` | the larger lobe sigma and the lobes' correlation |
| `*_fit_rms_mv` | RMS residual of the lobe means' fit |
| `supplies_dropped` | supplies with lobes that no fit uses (row `model_supplies_dropped`, at most 0) |

## Results

Model figures, from `signoff sim signoff/mystram.toml model --corner C` on 2026-12-24 (model,
schematic `st_half`, each corner at its own temperature). CPU time is that of the whole command
on a shared machine, before the three decks ran side by side. The same command with the failed
supplies scored instead of left out (2026-12-25) gave the same figures at every corner.

| corner | read mean 0.7 V | read -3 sigma 0.665 V | P_fail read 0.665 V | write -3 sigma 0.665 V | P_fail write 0.665 V | hold -3 sigma 0.4 V | hold -3 sigma 0.3 V | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 186.6 mV | 146.9 mV | 6.4e-47 | 175.7 mV | 3.2e-45 | 171.2 mV | 115.9 mV | 139 s |
| ss_cold | 197.3 mV | 156.1 mV | 6.1e-49 | 103.6 mV | 3.0e-20 | 163.4 mV | 112.9 mV | 163 s |
| ff_hot | 173.2 mV | 134.6 mV | 2.7e-39 | 247.6 mV | 4.2e-85 | 162.1 mV | 108.7 mV | 151 s |
| sf_cold | 210.8 mV | 170.2 mV | 1.1e-57 | 103.4 mV | 3.5e-22 | 132.0 mV | 82.5 mV | 151 s |
| fs_hot | 161.6 mV | 122.8 mV | 5.0e-36 | 254.9 mV | 1.4e-82 | 163.5 mV | 92.4 mV | 151 s |

The hold P_fail at 0.4 V prints the 1e-99 floor at every corner but sf_cold (1.2e-75). At sf_cold
the write fails at 0.3 and 0.4 V, because the cell with AX's threshold two sigmas up stays at
q = 0 with br at 0 V (0.3 V) or is not written with bl at 0 V (0.4 V). Its write is fitted from
0.5 V up, and `supplies_dropped` is 0 at every corner. Writes happen only at 0.665 V and above.

Against the transistors (schematic, 40 seeds):

| figure | model | transistors | transistor run |
|---|---|---|---|
| mean read SNM, tt, 0.7 V | 186.57 mV | 185.54 mV | `signoff sim signoff/mystram.toml read_snm --corner tt --samples 40 --at vdd=0.7`, 2026-12-24 |
| read SNM - 3 sigma, 0.665 V, fs_hot 85 C | 122.8 mV | 127.7 mV | row `read_snm_0v665`, CI run in the README |
| write trip - 3 sigma, 0.665 V, sf_cold -20 C | 103.4 mV | 98.2 mV | row `write_trip_0v665`, CI run in the README |
| hold SNM - 3 sigma, 0.4 V, sf_cold -20 C | 132.0 mV | 130.9 mV | row `hold_snm_0v4`, CI run in the README |
| hold SNM - 3 sigma, 0.3 V, sf_cold -20 C | 82.5 mV | 82.6 mV | row `hold_snm_0v3`, CI run in the README |

The mean read SNM at 0.7 V is 0.55 % off the transistors' (goal `model_read_snm_error_pct`, at
most 10 %). The model's minimum lies about 8 mV below the nominal lobe (195.0 mV at tt, 0.7 V)
because the two lobes are anti-correlated. The 40 seeds of that run give lobe sigmas of 12.9 and
11.9 mV and a correlation of -0.35, against the model's 12.8 mV and -0.35, but a sigma of the
minimum of 7.7 mV against the model's 9.7 mV, so the model's mean - 3 sigma of the read SNM is
about 6 mV lower than the seeds'.

The model's mean - 3 sigma read SNM at 0.665 V is held within 10 % of the transistors' 40 seeds
at the same corner and temperature, one goal a corner (`model_read_snm_3s_error_pct_CORNER`,
comparing rows `model_read_snm_3s_CORNER` and `read_snm_0v665_CORNER`). The model runs are those
of the results table above (2026-12-25), the seeds' runs `signoff sim signoff/mystram.toml
read_snm --corner C --at vdd=0.665 --at temp=T --samples 40` on 2026-12-25 (schematic):

| corner | temperature | model | transistors | error |
|---|---|---|---|---|
| tt | 27 C | 146.85 mV | 151.96 mV | 3.4 % |
| ss_cold | -20 C | 156.10 mV | 161.15 mV | 3.1 % |
| ff_hot | 85 C | 134.62 mV | 140.20 mV | 4.0 % |
| sf_cold | -20 C | 170.19 mV | 175.20 mV | 2.9 % |
| fs_hot | 85 C | 122.76 mV | 127.72 mV | 3.9 % |

The model reads 5.0 to 5.6 mV low at every corner, for the reason given above.

The fits were checked against nominal runs at the left-out supplies (`signoff sim
signoff/mystram.toml write_trip read_snm hold_snm --corner ss_cold --samples 0 --at
vdd=0.665,0.7`, schematic, 2026-12-24):

| nominal lobe, ss_cold | fit at 0.665 V | run at 0.665 V | fit at 0.7 V | run at 0.7 V |
|---|---|---|---|---|
| read SNM | 194.7 mV | 195.0 mV | 206.0 mV | 206.5 mV |
| write trip | 157.6 mV | 157.6 mV | 177.9 mV | 179.6 mV |
| hold SNM | 319.6 mV | 320.2 mV | 336.7 mV | 337.4 mV |

The write trip rises by 15 mV from 0.3 to 0.5 V and by 125 mV from 0.6 to 0.8 V at ss_cold, and
the fit of that bend leaves an RMS residual of 3.1 mV there (0.5 mV at tt).

## P_fail against supply

`make pfail` runs the model and the three margin benches with their 40-seed rows at one corner
and draws `doc/pfail.png` with `scripts/plot_pfail.py`. Set `PFAIL_CORNER` and `PFAIL_TEMP` to
draw another corner, and `PFAIL_JOBS` for the cores (2 by default). It takes about 19 CPU-minutes.
The default corner, ss_cold, is the model's worst: its write P_fail at 0.665 V (3.0e-20) is the
highest of any margin at its own supply over the five corners.

The committed plot was made by `make pfail PFAIL_JOBS=3` on 2026-12-25 at commit 279c51d (model
and schematic, ss_cold, -20 C); the run of 2026-12-24 at commit 4e1a22d, before the model scored
failed supplies, gave the same figures. Its figures:

| margin | P_fail at 0.3 V | 0.4 V | 0.5 V | 0.665 V | 0.7 V | P_fail above 1e-6 |
|---|---|---|---|---|---|---|
| read | 5.8e-9 | 8.2e-17 | 5.0e-27 | 6.1e-49 | 2.0e-54 | nowhere from 0.3 V |
| write | 1.9e-3 | 3.2e-3 | 3.4e-5 | 3.0e-20 | 5.1e-27 | up to 0.535 V |
| hold | 6.3e-70 | below 1e-99 | below 1e-99 | below 1e-99 | below 1e-99 | nowhere from 0.3 V |

The write's figures below 0.5 V carry the fit's bend (its mean - 3 sigma dips to -8 mV near
0.35 V, between block runs at 66.5 and 71.5 mV). The seeds of that run (-20 C) give,
with the model's figure in parentheses, a mean - 3 sigma of 161.2 mV (156.1 mV) for the read SNM
at 0.665 V, 100.9 mV (103.6 mV) for the write trip at 0.665 V, 162.6 mV (163.4 mV) for the hold
SNM at 0.4 V and 111.7 mV (112.9 mV) at 0.3 V, and a mean read SNM at 0.7 V of 196.7 mV
(197.3 mV).

## Planted fault 2

`tests/faults/nf_gate.patch` gates NF by the half's input qb instead of its output q. The low
output then rises with the input, the hold curves stop being an inverter's from 0.6 or 0.8 V up,
the read butterfly at 1.2 V gets a third stable point at mid-rail, and the read SNM falls.
Figures from `signoff sim signoff/mystram.toml model --corner C` on a copy of commit 4e1a22d
with the patch applied (model, schematic, 2026-12-24), when failed supplies were still left out
of the fits:

| corner | read -3 sigma 0.665 V, fault | without the fault | supplies dropped |
|---|---|---|---|
| tt | 79.3 mV | 146.9 mV | 5 |
| ss_cold | 105.7 mV | 156.1 mV | 5 |
| ff_hot | 38.1 mV | 134.6 mV | 7 |
| sf_cold | 120.8 mV | 170.2 mV | 7 |
| fs_hot | 32.6 mV | 122.8 mV | 10 |

Row `model_read_snm_0v665` (at least 45 mV) fails at ff_hot and fs_hot. With failed supplies
scored (a patched copy of this model, 2026-12-25) the row fails by the same figures, and the run
still ends with figures:

| corner | read -3 sigma 0.665 V | failed supplies | `supplies_dropped` |
|---|---|---|---|
| ff_hot | 38.14 mV | read 1.2 V, write 1.2 V, hold 0.8 to 1.2 V | 0 |
| fs_hot | 32.63 mV | read 1.2 V, write 0.3, 1.1 and 1.2 V, hold 0.6 to 1.2 V | 3 (hold 0.3 to 0.5 V) |

At fs_hot the hold therefore prints a margin of 0 and P_fail 1 at 0.4 and 0.3 V.

## Limits

The sensitivities are one-sided differences over two sigmas, so a lobe that bends over that
range is linearised along its secant, and the lobe means are the nominal lobes, with no
second-order shift. The write sweep's 1 mV step leaves up to 0.5 mV/sigma of noise on the small
`w`, `l` and `factuo` slopes of the write trip, which adds about 1 % to its variance. The normal
tails are the model's assumption, and no run checks them beyond 40 seeds.
