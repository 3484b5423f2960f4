# Design failures

Each failure met while designing the first cut, with its cause and its fix. All figures are
schematic, from `signoff sim` runs of the bench named (one bench, one corner at a time).

## Bitcell (`spice/st_cell.spice`, benches `read_snm`, `hold_snm`, `write_trip`)

1. **Write trip short at sf_cold, -20 C.** The first cut (AX 0.30/0.13, PL 0.15/0.26) gave a mean
   write trip of 110.6 mV and about 55 mV at mean - 3 sigma, against 60 mV. Cause: near threshold a
   0.30 um NMOS in this kit is no stronger than a 0.15 um one (narrow-width effect: 9.2 against
   9.4 uA at 0.665 V), so widening AX bought nothing, and PL was too strong. Fix: PL 0.15/0.50 (a
   weaker keeper, +15 mV) and AX 0.40/0.13 (+17 mV; read SNM fell 9 mV): 143 mV mean, 90.8 mV at
   mean - 3 sigma.
2. **A DC sweep of a Schmitt half landed on its unstable middle branch** (1 seed in 80, tt, 85 C).
   Cause: inside the hysteresis window the open-loop half has three solutions, and the DC solver's
   continuation jumped to the middle one. Fix: each half is swept by a slow transient triangle (up
   from 0, back down from vdd); the extractor refuses a curve that climbs against its direction.
3. **Ramps of 4 us to 1 ms were not static at 0.3 V, ss, -20 C.** Cause: pA currents on fF nodes
   give time constants of tens of ms, so the output lagged and floated above the rail. Fix: 10 s
   ramps.
4. **Trapezoidal integration rang at the snap; gear order 2 still left sub-millivolt wiggles.** Fix:
   gear order 2, and the extractor accepts a rise of at most 5 % of the span over more than 1 % of
   the input before it takes the falling envelope (the rising envelope moved no lobe by 0.01 mV).
5. **First-order gear stopped one run with 'timestep too small'** (hold, 0.3 V, fs_hot, -20 C).
   Fix: back to order 2, with the tolerance of item 4.
6. **`$&vmax` was gone after the first `dc`** in a deck's control block (the vector lives in the
   operating-point plot). Fix: the supply is kept with `set` before the sweeps.

## Periphery (`spice/mystram_sa.spice`, `mystram_pre`, `mystram_wd`, `mystram_dec`, bench `column_lv`)

7. **Sense amplifier hysteresis of about 55 mV towards the old Q.** Cause: the StrongARM outputs
   fed the NAND SR latch directly, so their load depended on the stored bit. Fix: one minimum
   inverter on each output (and a second, to keep the NAND's active-low inputs). The offset was
   measured then by a bench that the project no longer has, so no figure is quoted; column_lv
   reads 4 of 4 in every mismatch sample.
8. **Sense amplifier energy over its share in the first cut:** 14.5 fJ a column with a 0.80/0.18
   input pair and a 0.90/0.45 buffer. Cause: sized for offset, though the bitline split at sae is
   near full swing at both supplies. Fix: near-minimum devices, 10.8 fJ a column (Q falling).
9. **`periph_check` took 6 to 10 minutes.** Cause: an offset ramp clocked through a whole
   500-device column. Fix: the offset sweep left the design bench; `periph_check` runs in 15 s.
10. **Bench control scripts:** in `.control`, `let b = q > hi` redirected output into a file named
    `hi`. Fix: comparisons are written `gt`, `lt`, `ge`, `le`, `eq`, `and` in every deck.

32. **column_lv printed a bitline split above the supply** (699 to 750 mV against 0.665 to
    0.735 V, sf_cold, tt, ff_hot, first phase). Not a bench error: probed at sf_cold
    (column_lv's run.sp rerun by hand, bl and br printed through the first read of row 0), both
    lines sit at 0.687 V before the wordline rises: pre_n's rise at tick 0 couples them about
    22 mV above the supply through the precharge PMOS gate overlap, and the wordline's rise adds
    about 10 mV on the line that stays high (0.698 V) while the other falls to 0. The split at
    the sae edge is therefore up to about 35 mV above the supply. column_lv now prints the two
    lines apart at the sae edges (low_line_mv, high_line_mv: 0.7 and 700.6 mV at sf_cold,
    `signoff sim signoff/mystram.toml column_lv --corner sf_cold --samples 0`).

## Control logic (`rtl/mystram_ctrl.sv`, `scripts/v2spice.py`)

11. **Port order:** Yosys's `read_slang` put port `a` first in the netlist's port list, so a
    subcircuit written in header order had the wrong pins. Fix: `read_verilog -sv`, and
    `v2spice.py` checks the subcircuit's ports against the fixed interface.
12. **Latch mapping:** Yosys mapped the resettable latch to `sg13g2_dlhq_1` with its reset folded
    into a gate built of logic. Fix: `sg13g2_dlhrq_1` placed by name in the RTL.
13. **Logic read energy over its share:** 1.41 pJ at 1.2 V, tt, in `ctrl_check` (a read that flips
    all four address bits), against a 0.8 pJ share. Cause: one kit-flop toggle with its clock
    gate and enable costs about 90 fJ, and eight states need at least eight toggles. Not fixed in
    this phase; the whole read's figure is in the README.
14. **`make clean` removed all of `build/`**, signoff's run folders of other benches included,
    while they ran. Fix: `clean` removes `build/ctrl` only.

## Macro (`spice/mystram.spice`, `benches/gen_benches.py`)

15. **The whole-macro operating point stalled in gmin stepping** for over 8 minutes (pattern_nom,
    tt). Cause: about 4,300 devices, latches and cells with several stable states. Fix: `uic`;
    the cells start from `.ic`, the logic from its reset, and Q is undefined until the first,
    unscored read.
16. **A pattern run at reltol = 1e-4 ran past 30 minutes** (pattern_lv, tt; 112 ms a timepoint,
    1,270 timepoints for the first 20 ns at nominal). Fix: default reltol with gear and KLU: 536
    timepoints for the same 20 ns.
17. **An energy `meas ... integ` over a window outside the run printed 0**, not an error. Fix:
    each frame's energy starts at a sentinel, and a frame whose energy is not positive counts as a
    missing edge, so no `t_access_ns` is printed and the run is not measured.
18. **Every low-voltage pattern run stopped with 'timestep too small'** (1.6e-21 s), the message
    naming the CLK input buffer's inner node, at all five corners, between 5 ns and 1.6 us, with
    gear and with trap, with and without KLU, rshunt or a larger gmin; slower CLK edges (3 ns) made
    it earlier, and an sg13g2_buf_2 in place of the sg13g2_buf_1 only moved it. The node named is
    not where the fault is: it is the first node of the netlist (item 29). What was seen is that
    it depends on the largest time step, which ngspice takes as the print step (1.25 ns, tick/20)
    on a long run: the same 30 ns at sf_cold stopped at 4.7 ns with a 1.25 ns largest step and ran
    through with 0.5 or 0.25 ns. Partly fixed: the low-voltage deck sets its largest step to 0.5 ns
    (tick/50); tt, ss_cold, ff_hot and fs_hot then run through (128 bits), and sf_cold still stops
    at 1.39 us, so row pattern_lv stands in signoff/pending. Open: item 29.
19. **The first write was lost at ss_cold and fs_hot in nominal mode** (pattern_nom, 56 and 120 bits
    of 128). Cause: the bench changed CS, WE, A and D a quarter tick (0.625 ns) before the CLK
    edge that samples them, and at 1.08 V the first access, where CS itself rises, is the one
    that failed. Bench fix: inputs change 0.4 tick before the edge (1 ns at nominal, 10 ns at low
    voltage); all five nominal corners then read 128 bits. The cause inside the logic is item 20.
20. **The d latches missed the first write with CS a quarter tick early** (cause of item 19).
    Probed in the logic alone at ss_cold, 1.08 V (a scratch deck of one write after reset, the
    kit's cells as in the macro, CLK through the sg13g2_buf_1): with CS and WE 0.25 tick
    (0.625 ns) before the CLK edge, `ldw_en` rose only to 0.69 V (of 1.08) before the tick-0 edge
    closed it again, and `wd0` stayed 0; `ld_en` (a, we, code) reached the rail. Cause: `ldw_en`
    was four inverting stages from CS (an and2 of CS and WE into the inverted input of an
    sg13g2_nor2b_1), and the minimum nor2b drove the GATE pins of 16 latches, so its edge took
    about 0.5 ns. Fix: `ldw_en` = nor2(clk_idle, nand2(cs, we)) with an sg13g2_nor2_2, two stages
    from CS. Same probe after the fix: loaded at 0.25 and 0.2 tick (peaks 1.04 and 0.91 V), missed
    at 0.15 tick (0.78 V); before the fix 0.4 tick gave a peak of 0.88 V. The benches keep 0.4 tick.

## Layout (`layout/mystram_array.py`, `signoff/mystram_array.toml`, bench `array_standby`)

21. **Gat.c at every PL (512 errors, first drc run of the array).** Cause: T2 is NL1's gate (0.13 um)
    and widens to PL's 0.50 um over strip C; the widened part started 0.07 um before C (the
    Gat.d distance), so over most of PL's length the poly ended 0.07 um past the diffusion, not
    0.18 (the end cap). Fix: the widened part starts an end cap (0.18 um) before C; it stays
    0.18 um (Gat.b) below NF's poly contact pad.
22. **Act.d at every tie (66 errors, same run).** Cause: the NWell and substrate ties in the edge
    rows were 0.30 x 0.30 um, 0.09 um2, under the 0.122 um2 minimum of Activ. Fix: 0.45 x 0.30 um.
23. **The retention count passed an unpowered array** (array_standby, tt, 0.4 V, 85 C, extracted,
    run by hand with VDDA at 0 V: cells_held = 256). Cause: a cell counted as held when
    s * (q - qb) exceeded half of the VDDA node's final voltage, which is 0 V when VDDA is off, so
    any residue of the initial charge counted. Fix: half of a separate reference source at the
    bench's {vdd}; the same run then gives cells_held = 0 and no current figure, and one cell
    given the opposite .ic gives 255 and no figure. (The current floor, 5 nA, also refuses that
    run: it drew -22 nA.)


## Bitcell margins under supply skew, the extractor and small repairs (second phase)

All figures schematic, mean - 3 sigma over 40 mismatch seeds at -20 C unless said, from
`signoff sim signoff/mystram.toml BENCH --corner C` runs of the rows named.

24. **Write trip short with VDD below VDDA** (rows write_trip_skew_lv, write_trip, VDD 0.665 V,
    VDDA 0.735 V): 55.2 mV at sf_cold and 55.8 mV at ss_cold against 60 mV (means 105.0 and
    106.3 mV, sigma 16.6 and 16.9 mV), with PL 0.15/0.50 and AX 0.40/0.13. Cause: the keeper PL
    takes its gate drive and the stored 1 from VDDA while the wordline and the bitline come from
    VDD, so AX pulls against a keeper 70 mV stronger than in the locked rows. Attempt 1 of 3, the
    fix: PL 0.15/0.80 (AX/PL about 13 instead of 9): 68.7 mV at ss_cold and 71.1 mV at sf_cold
    (means 118.1 and 120.0 mV); the locked write_trip_0v665 rose from 86.5 to 98.2 mV (sf_cold),
    hold_snm_0v4 from 123.0 to 130.9 mV (sf_cold), and read_snm_0v665 fell from 130.0 to 127.7 mV
    (fs_hot, 85 C). Nominal mode (VDD 1.08 V, VDDA 1.32 V) was never short: 298.7 mV before,
    329.6 mV after (ss_cold). Sensitivities first taken without mismatch (sf, -20 C, VDD 0.665 /
    VDDA 0.735 V, write_trip deck run by hand): 110.6 mV as drawn; AX 0.50 um 126.6; PL L 0.80
    125.6; PL L 1.0 133.6; both AX 0.50 and PL 0.80 140.6 mV.
25. **The write trip was measured on one side only** (`write_trip` lowered bl alone). Both sides
    written in turn, the worse kept per seed: the locked row at sf_cold, -20 C fell from 90.8 mV (bl
    side) to 86.5 mV (PL 0.15/0.50), as each half has its own mismatch draw.
26. **A bitline clamped from a swept voltage came out a step off** past each clamp corner (the
    two-sided write_trip deck, one DC sweep of s driving both bitlines through clamped behavioural
    sources; nominal mode, tt: bl stayed at 1.080 V at the sweep's second point, and was 1.081 V with
    br still at 1.080 V at s = 2 vdd), so the extractor's test that the idle bitline stays at the
    supply refused all 400 nominal runs. The cause inside ngspice was not probed; what was seen is
    one point a step off just past each corner. A slow transient (10 ms ramps, gear) instead
    stopped with 'timestep too small' at the flip in 2 of 80 runs (sf_cold, VDD 0.665 / VDDA 0.735 V).
    Fix: the DC sweep stays; the extractor takes a bitline within two sweep steps of the supply as
    held, and the trip points lie far from the corners (tt, 27 C, no mismatch, PL 0.15/0.50: 215.6
    mV on each side, as the one-sided sweep gave; deck run by hand).
27. **The read SNM deck stopped with 'timestep too small' at the snap** in 1 of 40 seeds (ss_cold,
    -20 C, VDD 0.735 / VDDA 0.665 V and VDD 1.32 / VDDA 1.08 V, PL 0.15/0.80). A first fix, 1 fF on
    each open-loop output (the gate load it has in the cell), let those seeds run (the LV one, by
    hand: lobes 170.73 and 153.44 mV, against 170.73 and 153.45 mV with a 5 ms largest step and no
    load) and left read_snm_0v665 unchanged (127.7 mV, fs_hot), but another seed stopped (sf_cold,
    -20 C, VDD 1.32 / VDDA 1.08 V). Fix: the 1 fF load and a 5 ms largest step (a step moves the
    input vdda/2000): none of the 40 seeds of the three failing points stopped (decks run by hand).
    Cause found later (item 30's): ngspice's truncation-error test stops scaling below chgtol,
    10 fC by default, and these nodes swing about 1 fC, so a step could span the snap. With
    chgtol at 0.1 fC and a 20 ms largest step, all 1,400 samples of the five corners ran and each
    SNM came within 0.1 mV of the 5 ms deck (signoff sim of read_snm, schematic, 2026-12-23), at
    1,100 CPU-s against 1,726. The deck now runs so. hold_snm keeps its 10 ms step: with chgtol
    at 0.1 fC its CPU time is the same (616 s against 643 s for 800 samples), and a 40 ms step
    stopped one sample (ss_cold, -20 C, 0.4 V, sample 3).
28. **The SNM extractor dropped the true metastable crossing** when it lay far from the diagonal:
    it kept only crossings within half the swing of u = 0, so `lobes(step(0.2), step(0.8))` gave
    (-0.8, 0.8) instead of (0.2, 0.8). Fix: of all crossings where curve 1 falls below curve 2, the
    one with the widest opening on both sides; a closed lobe is measured beyond the open lobe's
    widest point, not in a fixed band.

## Macro, the low-voltage step trap (second phase)

29. **The 'timestep too small' of item 18 is a Newton failure after a step across a flop's
    switching, and NaN afterwards; not the CLK buffer** (pattern_lv, schematic, hand reruns of
    signoff's run.sp cut to 30 ns at sf_cold and 320 ns at tt, largest step 2.5 ns). Seen:
    - The node named is the first node of the netlist: with the buffer's line moved to the end of
      `mystram` the same stop (sf_cold, 4.774 ns) names `xdut.xctrl.n_00_`, the logic's first node;
      with `set ngdebug` every retry reports node voltages that are NaN. The stop is the same
      without KLU, and with itl4 = 1000 (14,014 Newton iterations on the last point).
    - It comes on the step after an accepted step that spans a kit flop's internal switching: at
      tt (stop at 289.56 ns, 2 ns after CLK fell) the j3 flop `x_23_`, master node net4 0.72 to
      0.26 V and stack node net9 pulled to -0.12 V in one 0.40 ns step; at sf_cold the j0 flop
      `x_26_`, clkpos 0.37 to 0.03 V in one 1.05 ns step, while the clock gates settle from the
      `uic` start.
    - The logic alone with the same drivers (array, decoder and columns cut) passes the same
      points and needs 40 Newton iterations for that next step (5 to 9 elsewhere); each macro with
      one of array, columns or decoder cut runs through at both corners. The 4,334 transistors
      evaluated alone at the node voltages of the last accepted point give no NaN.
    - Read in ngspice's source (dctran.c, niiter.c, osdiload.c), not probed: a step that fails
      Newton is retried at 1/8 the step from the last Newton iterate, and the Verilog-A PSP model
      is evaluated at that iterate (built-in models restart from their stored state); so once an
      iterate is NaN every retry is NaN, down to 1e-11 of the largest step.
    - The truncation-error test floors each charge's tolerance at chgtol = 1e-14 C, above the
      1e-15 to 3e-15 C a kit-cell node swings at 0.7 V, so it does not shorten the steps across a
      flop's switching (0.3 to 0.5 ns at tt with the default; 0.1 to 0.2 ns with chgtol 3e-15).
    Tried, CPU against the 0.5 ns deck on the 320 ns tt cut (142 s, 867 timepoints): chgtol
    1e-15 (240 s) and trtol 1 (220 s) pass both cuts; chgtol 3e-15 (165 s) passes both cuts, but
    the whole sf_cold run stops at 558 ns. chgtol 1e-15 with a 2.5 ns largest step runs the whole
    deck through at sf_cold (128 bits, e_read 0.642 pJ) and tt (128 bits, e_read 0.713 pJ, WL to
    Q 26.1 ns), schematic, hand reruns of run.sp: 14,552 and 14,776 timepoints, 53 min of CPU each,
    2.7 times the 0.5 ns deck; ss_cold, ff_hot and fs_hot not run. Not fixed: the deck keeps
    0.5 ns, and sf_cold stays in signoff/pending. Next: a cause in the circuit that makes that
    step hard for Newton (the flop's stack nodes driven beyond the rails), else chgtol 1e-15 at
    its cost.
    Third phase of this item (hand reruns of signoff's pattern_lv run.sp of the CI run of
    commit f839c36, extracted array, whole 3.55 us deck, CPU by /usr/bin/time on a machine
    shared with other runs; the deck itself took 18 to 20 CPU-min at tt, ss_cold, ff_hot and
    fs_hot in that CI run):
    - a 0.1 fF capacitor on every node (`.option cshunt=1e-16`), largest step 2.5 ns: sf_cold
      stopped at 318 ns instead of 4.8 ns; 1e-17 F changed nothing (4.8 ns). Node charge is
      part of the trap, a shunt does not remove it.
    - the truncation-error test tightened instead of the step capped: trtol 1 with a 2.5 ns
      largest step ran sf_cold through (128 bits, e_read 0.642 pJ) in 39 CPU-min; trtol 2 with
      1 ns ran sf_cold through (128 bits) in 34 CPU-min; trtol 3 with 1 ns stopped sf_cold at
      441 ns and took 27 CPU-min at tt (128 bits, t_access 26.4 ns, e_read 0.706 pJ) against
      the deck's 20. Each setting that carries sf_cold through costs 1.7 to 2 times the deck at
      every corner, so none is adopted: with it the CI's low-voltage runs alone would take
      about 200 CPU-min.
    - where the trap falls moves with small changes of the circuit: with read-energy attempt 3
      (a narrower precharge, two fewer devices in each sense amplifier, item 31) the 0.5 ns
      deck ran sf_cold through (128 bits) and stopped tt at 2.264 us (CI run of commit 7c5a1b6).
    Not fixed; the deck keeps trtol 7 and 0.5 ns. Row pattern_lv at sf_cold stays in
    signoff/pending.
    Later runs, 2026-12-23 (hand reruns of the same CI run folders, whole deck; CPU with up to
    seven runs sharing the machine). What item 30 found in one column holds here: chgtol, 10 fC
    by default, floors the truncation-error test above the 1 to 3 fC that kit-cell and bitcell nodes swing,
    so no setting of the largest step alone is set by accuracy. In the macro, though, watching
    those charges costs more than the 0.5 ns cap, and the trap still moves from corner to corner:
    - chgtol 3 fC, 0.5 ns: sf_cold ran through (128 bits, t_access 27.989 ns, e_read 0.639 pJ,
      13,888 timepoints, 31 CPU-min), but ff_hot stopped at 487 ns. With 1 ns: sf_cold stopped at
      2.16 us.
    - chgtol 1 fC with 0.5 ns, and chgtol 0.1 fC with 2.5 ns: over 44 CPU-min at sf_cold (and at
      tt for the second) without reaching the end; stopped there, as each costs more than 1.8
      times the deck.
    - Backward Euler (maxord 1), 2.5 ns: sf_cold stopped at 4.8 ns, tt at 556 ns; with 1 ns, at
      4.95 ns and 756 ns.
    The deck keeps its settings; the row stays pending.
30. **A larger largest step in column_lv stopped one mismatch sample** (column_lv, ff_hot, sample 8
    of 20, CI run of 2026-12-23 on a fresh clone, schematic): with the largest step set to tk/10
    (2.5 ns) apart from the 0.2 ns print step, ngspice stopped with 'timestep too small' at
    1.025 us (the node named: pre_n), and the sample scored 2 of 4 bits; the other 99 samples read
    4 of 4, at about a third of the CPU (hand reruns of three samples at sf_cold, tt and ff_hot: 93 s
    before, 31 s after). The same trap as item 29. Fix: the change is taken back; column_lv keeps
    the print step as its largest step, which read 4 of 4 in all 100 samples in the first phase.
    Cause and fix, 2026-12-23 (signoff sim of column_lv at the five corners, 100 samples,
    schematic, and hand reruns of one stopped sample, tt sample 13, 2026-12-23):
    - With a 1 ns largest step and reltol 1e-3, 5 of 100 samples stopped; tt sample 13 at
      252.43 ns, 2 ns after row 15's wordline and wen rose, while its cell flipped (qb 0.62 to
      0.14 V in one 0.35 ns step). The last accepted point is ordinary; with `set ngdebug` the
      first non-convergence warning already names a NaN node, and so does every retry, with itl4
      anywhere from 4 to 100.
    - The truncation-error test takes a charge's tolerance as reltol times the larger of the charge
      and chgtol; ngspice's chgtol is 10 fC, and a cell or sense-amplifier node swings 0.5 to
      1 fC at 0.7 V, so the test never shortened a step across a flip.
    - chgtol 0.1 fC (1e-16) with a 2.5 ns (tk/10) largest step at the default reltol: all 100
      samples ran, 4 of 4 bits each, splits and lines within 1.4 mV of the 0.2 ns, reltol 1e-4
      deck (the default reltol at 0.2 ns moved them by up to 8 mV), 814 CPU-s against 1,997.
      chgtol 1 fC stopped 1 sample (ff_hot 20); with reltol 1e-4 it ran all, at 1,027 CPU-s.
    Fix: column_lv runs with chgtol 1e-16 and a tk/10 largest step.

## Read energy (second phase)

31. **Read energy still over 2 pJ** (read_energy_nom, pattern_nom, tt, extracted array). Attempt 1
    was the first phase's sequencer (2.18 pJ, CI run of 2026-12-23, commit f839c36). The logic
    takes about 1.4 pJ of it (ctrl_check, tt: 1.37 and 1.45 pJ for its two read frames, run of
    2026-12-23), of which the Johnson sequencer's eight flop toggles with their clock gates and
    enables are about 0.74 pJ (first-phase table in rtl/mystram_ctrl.sv): every 8-state count
    changes a bit at every tick, so eight toggles is the least, and a kit flop toggle with its
    gate costs about 90 fJ. The bitlines swing fully at nominal well inside the one-tick
    wordline pulse, which only a self-timed wordline (the specification's later replica
    bitline) would shorten. So the attempts went after the periphery's loads:
    - Attempt 2, lighter pre_n load: precharge pull-ups 0.50 -> 0.30 um, equaliser 0.30 ->
      0.15 um (pre_n gate and bitline junction). pattern_nom at tt, hand rerun of the CI run's
      run.sp with the cells changed: 2.156 pJ (-28 fJ), 128 bits, word 16, t_access 2.724 ns.
    - Attempt 3, attempt 2 and no x-node reset devices in the sense amplifier (0.3 um less sae
      gate a column and no full recharge of x1/x2): 2.137 pJ (-47 fJ in all), 128 bits, word
      16, t_access 2.721 ns, same rerun. Checked before adoption: column_lv 20 mismatch samples
      each at sf_cold, ff_hot and ss_cold read 4 of 4; periph_check at ss_cold restores a full
      bitline in 0.57 ns of the 2.5 ns precharge tick, SA decision 0.41/0.44 ns.
    Attempt 3 was committed and run in a fresh-clone CI run (commit 7c5a1b6, 2026-12-23,
    extracted array, stopped once the macro runs had ended): pattern_nom 128 bits and word 16 at
    tt, ss_cold and ff_hot (read energy 2.137 pJ at tt; access 2.721, 2.847 and 2.643 ns),
    pattern_lv 128 bits at ss_cold, ff_hot, fs_hot and, for the first time, sf_cold; but
    pattern_lv at tt stopped in the step trap of item 29 at 2.264 us (64 bits), a locked row that
    the design had met. So attempt 3 is taken back, and attempt 2 with it (it was not run through
    every corner): the precharge and the sense amplifier are as before, and the signed-off figure
    stays the CI run's in the README (2.18 pJ). After three attempts the row stays in
    signoff/pending; its best measured figure is attempt 3's 2.137 pJ. The rest of the gap is the
    logic's, and no 8-state sequencer has fewer than eight bit changes an access.
    The breakdown by block is bench `pattern_nom_blocks` (pattern_nom with one 0 V ammeter per
    group of blocks: logic with the CLK buffer, decoder, precharge, write drivers, sense
    amplifiers with Q, array). Its run at tt (`signoff sim signoff/mystram.toml
    pattern_nom_blocks --corner tt`, design before attempts 2 and 3, 2026-12-23, on a machine
    shared with the CI run) did not finish within its 120-minute time-out, after about 95 min of
    CPU against pattern_nom's 18: the six ammeters make the run several times slower (a 60 ns cut
    in the first phase: 248 s without, over 380 s with), so the signed-off decks carry none, and
    there is no figure by block yet (signoff/pending: energy_breakdown). The shares above come
    from ctrl_check (the logic) and from the two attempts' differences.

## Cost of the sign-off (second phase)

33. **The whole CI takes about 300 CPU-minutes against the 160 aimed at** (fresh-clone `.ci/run`
    of commit f839c36, 2026-12-23, 8 cores shared with the hand reruns below: 17,724 s user and
    264 s sys, 82 min of wall time). Per run, from the process table every 10 s: pattern_nom 17
    to 22 CPU-min at each of the five corners (97 in all), pattern_lv 18 to 20 at four corners
    (sf_cold stops, item 29), the planted fault's pattern_lv rerun at tt 25, the 100 column
    samples 26, the two duty-limit runs of the logic 6 each, the hold cycle 6, standby 1.6; the
    3,240 margin samples and the rest about 55. Tried, on the macro runs, about seven
    tenths of it:
    - Nominal deck with a 0.5 ns largest step instead of 0.125 ns (hand rerun, tt and sf_cold):
      128 bits and word 16 at both, t_access 2.724 ns and e_read 2.18385 pJ at tt (the deck:
      2.72 ns, 2.183 pJ), 2.811 ns at sf_cold; CPU 19.1 min at tt against 18.3, so no gain: the
      truncation error, not the cap, sets the nominal steps.
    - Where a nominal run's time goes (`rusage all`, first 60 ns at tt): 1,160 accepted and 121
      rejected timepoints, 5,992 Newton iterations (5.2 a timepoint), 89 % of the time in device
      evaluation (30 ms an iteration for the 4,334 transistors). trtol 14 and 28 cut the
      iterations by 5 % and 12 %, vntol 1e-5 with abstol 1e-10 and vntol 1e-4 by 2 to 3 %,
      method trap by 13 % (trap stopped a low-voltage run at 155 ns, item 18); none halves it.
    - Low voltage: every step setting that passes sf_cold costs more than the 0.5 ns deck
      (item 29).
    - read_snm with a 20 ms largest step: 0.41 s a sample against 0.67 s, SNM within 0.07 mV on
      four seeds, but a 10 ms step had stopped 1 seed in 40 (item 27), so it keeps 5 ms;
      hold_snm is already set by its truncation error (0.4 s at 10, 20 or 40 ms).
    The final run of this phase (fresh clone of commit 41f638c, same decks and circuit, 8 cores,
    no other runs) took 354 CPU-minutes (20,876 s user, 343 s sys, 68.5 min wall), its macro runs
    22 to 27 CPU-min each: the machine's speed varies by about a fifth between runs. Not met: row
    ci_cpu_time stays in signoff/pending with that figure (README). Halving
    it needs the step trap of item 29 gone (the low-voltage runs would drop to about a third) and
    cheaper device evaluation than the kit's PSP through OSDI gives.
    Measured later (2026-12-23 and 24):
    - Where the time goes (perf record over the first 30 ns of pattern_nom at tt): 57 % in the
      kit's psp103.osdi (its eval alone 49 %), 12 % in libm (pow, log, exp called by it), 22 % in
      ngspice (matrix, truncation error, set-up), 8 % in libc.
    - The nominal deck over its first 60 ns at tt, against 1,281 timepoints, 5,992 Newton
      iterations and 189 CPU-s: reltol 2e-3 and 3e-3, 6 % and 12 % fewer iterations; trtol 20,
      12 %; method trap, 13 %; a 0.5 ns largest step, 5 %; vntol 1e-5, 1 %; CLK from a sine
      through the same driver (no breakpoints), 37 % fewer timepoints but only 9 % fewer
      iterations (6.7 a timepoint). CPU moved by 0 to 9 %: the Newton work of the switching, not
      the count of timepoints, sets a macro run's cost.
    - A margin sample (read_snm, hold_snm, write_trip) takes about 1 CPU-s, of which about 0.3 s
      is ngspice reading the kit's model files and about 0.3 s the extractor (Python and NumPy
      starting): about 30 of the 3,240 samples' CPU-minutes go before and after the simulation,
      whatever the decks do. read_snm now runs at a third less (item 27); hold_snm is set by its
      truncation error; write_trip's 1 mV DC steps are its resolution.
    - column_lv at 40 % of its CPU (item 30), and the planted crossed sense amplifier now caught
      by column_lv_mismatch (its 20 samples at tt read 0 of 4 bits in a test run: signoff sim
      with the patch applied) instead of a second pattern_lv run at tt: about 14 CPU-min instead
      of 22.
    - The duty-limit benches (ctrl_body.inc, reltol 1e-4, 4.3 CPU-min each at ss_cold): with
      chgtol 0.1 fC added, 6.4 CPU-min each, rows met; at the default reltol instead, 1.7 CPU-min,
      but at 35 % duty the bench found no fall of pre_n or wlen in the last of its nine accesses
      (CS rises at tick 78.5 in it), so the row had no figure (both operating-point gmin
      steppings had failed first; not traced further, signoff/pending: duty_lo_tolerance). Kept
      at reltol 1e-4.
    The fresh-clone CI run of commit 7b3da9d (2026-12-24, 8 cores, no other runs) with these
    changes: 293 CPU-min (17,243 s user, 313 s sys), 45.6 min wall, figures as before (read SNM
    rows within 0.03 mV; the planted fault read 0 of 4 bits in all 100 column samples). Not met:
    ci_cpu_time stays pending.

## The low-voltage pattern at every corner (third phase)

34. **pattern_lv stopped at sf_cold in ngspice's step trap** (0.518 us, 'timestep too small',
    CI runs of 2026-12-23 and 2026-12-24, extracted array, 0.5 ns largest step). Cause, as read in
    ngspice's source and seen in the run: after a Newton solve fails, the retry starts from the
    failed iterate (`CKTrhsOld`), and the kit's PSP through OSDI is evaluated there (its Verilog-A
    has no `$limit`), so one solve that overshoots (a write driver's inner node at -4.5 V
    mid-switch, then 1e6 V at a cell) ends the run. Fix: the low-voltage deck's largest step is
    0.35 ns (`benches/gen_benches.py`), which keeps that overshoot away; 0.40 and 0.25 ns also ran
    sf_cold through in hand reruns of the CI deck (0.25 ns at 1.19 times the CPU of 0.35 ns).
    With the routed logic and the wire loads of the nets across the columns, the 0.35 ns deck ran
    through at every corner (`signoff sim signoff/mystram.toml pattern_lv --corner C`, one corner a
    process, 2026-12-24, extracted array; tt and ss_cold with `--at vdda=` the corner's vlv, which
    leaves the deck as it is and keeps the skew row pattern_lv_skew out of the run):

    | corner | bits | wl_wrong | t_access ns | e_read pJ | CPU-min |
    |---|---|---|---|---|---|
    | sf_cold | 128 | 0 | 27.693 | 0.765 | about 53 |
    | ff_hot | 128 | 0 | 25.465 | 1.126 | about 46 |
    | fs_hot | 128 | 0 | 26.000 | 0.792 | about 46 |
    | tt | 128 | 0 | 26.184 | 0.849 | 54.5 |
    | ss_cold | 64 as scored, 128 by the Q levels (below) | 0 | 31.334 | 0.750 | 58.8 |

    No corner stopped, so 0.25 ns was not needed. The runs took about twice the CPU of the same
    decks in the CI run of 2026-12-24 (22 to 26 min). The cause is not the routed netlist or the
    wire loads: the first 300 ns of the ff_hot deck, run four ways side by side (ngspice alone,
    one thread each, the same machine and moment), took 293 CPU-s with both, 342 s with the
    routed logic alone, 344 s with the wire loads alone and 317 s with neither (the Yosys netlist
    of commit 985603a), while the CI run of 2026-12-24 took 22 to 26 CPU-min for all 3,550 ns of
    the old deck. Runs on this machine cost more whatever the netlist.

    At ss_cold the run read 64 of 128 bits at first (`signoff sim signoff/mystram.toml pattern_lv
    --corner ss_cold --at vdda=0.665`, 2026-12-24, 58.8 CPU-min): every zero read as wrong,
    though each Q fell on time. Cause: the score took a low Q as right only from 0 V up, to tell a
    failed measure (-1) apart, and a low Q settled at -9 to -19 nV in this run (every one read
    right by its level, the ones at 0.665 V). Fix:
    the decks take a low Q as right unless its measure failed (`v_q ne -1`), in the pattern decks
    and the hold decks alike; the scoring is otherwise unchanged.

## Logic bench and flow (third phase)

35. **RSTN asserted inside a read opened a second row in the testbench's array model.** With
    RSTN falling in tick 3 of a read of row 9, the reset cleared `ra` to 0 while `wlen` was still
    high, and the model saw rows 9 and 0 open in one access and the wordline high with the
    precharge on (Icarus, zero delay, kit cell models). On silicon the same edge would pulse row
    0's wordline for a gate delay. Hold entry is defined as finishing the access before RSTN
    falls, so the testbench resets between accesses only. RSTN inside an access stays outside
    the datasheet's operation.
36. **The platform's power grid did not fit a small core.** With CORE_MARGIN 4 the rings did not
    fit the die (PDN-0351), and at 40 % utilisation (core about 53 um wide) the TopMetal2 straps
    did not fit (PDN-0185). Fix: the platform's own margin and 25 % utilisation (core about
    67 um). Placement still packs the cells at 60 % density in the middle.
37. **Paths through the open load latches into `sae` failed setup by 1.3 ns** (floorplan,
    slow corner). They run from an input through a transparent `g_ld` latch and the code mux to
    `sae`, but while the latches are open the sequencer is idle and `sae` is held low. Fix: a
    two-cycle multicycle path through the `g_ld` and `g_wd` latch outputs, which are loaded at
    tick 0 and first used at tick 1.
38. **The default clock tree cost energy and failed timing.** CTS put two levels of
    `sg13g2_buf_4` on `clk` and `clk_idle`, three `sg13g2_buf_4` delay buffers to balance the
    clock gate's branch, and the flow put `sg13g2_buf_8` on every output port. The latency pushed
    the `sae` path to -0.66 ns at the slow corner, and every buffer on `clk` switches on every
    tick. Fix: CTS only on `ldw_en` (16 latches, over the fanout limit of 8) with
    `sg13g2_buf_1` and `sg13g2_buf_2`, no insertion delay and no dummy loads, and no port
    buffers. At the same time the outputs' external delay went from 0.2 to 0.1 tick (the
    strobes must settle within 0.9 tick of their edge). All slack is then positive
    (flow/run.sh, 2026-12-24).
39. **The clock-gating check on `u_ldw` came back after synthesis** (-0.11 ns at the fast
    corner). OpenSTA has no `set_disable_clock_gating_check`, and the flow's `write_sdc` between
    steps drops `set_disable_inferred_clock_gating`. Fix: `set_disable_timing` on the enable arcs
    of `u_ld` and `u_ldw`, which `write_sdc` keeps. CS opens these latches while `clk_idle` is
    low by design, and the transistor bench `ctrl_setup` covers how early it must come.
40. **OpenROAD crashed in the report script.** `sta::max_fanout_violation_count` ended in a
    segmentation fault unless `report_check_types` had run first, and
    `report_checks -format full_clock_expanded` crashed in the fast scene. Fix: the check types
    are reported first, and the paths with `full_clock`.
41. **v2spice refused the routed netlist.** OpenROAD's `write_verilog` lists the ports in
    another order than the macro's instance, and a CTS dummy load has no output pin in the
    netlist. Fix: v2spice takes the expected port order when the names match exactly, and an
    output pin may be left out (an input pin still may not).
42. **The routed logic raised the read energy from 2.18 to 2.46 pJ** (`signoff sim
    signoff/mystram.toml pattern_nom --corner tt`, 2026-12-24: 128 bits, 2.748 ns, 2.464 pJ;
    ctrl_check at tt: the logic's read frame 1.60 pJ against 1.41). The extracted wire
    capacitance is most of it: about 82 fF on the sequencer and strobe nets that switch in every
    read, 9.1 fF on `clk`, 5 to 10 fF on most ports, because the platform's power grid needs a
    core about 67 um wide (item 36) and the ports sit on its edge. Not fixed: a smaller block
    needs a power grid of its own and pins placed next to the periphery. The same run took 48.6
    CPU-minutes against 18 to 22 with the Yosys netlist, on a machine running 10 jobs on 8 cores,
    so how much of that is the netlist is not known.

## Repairs of the second review

43. **The hold decks stopped in the step trap once the nets across the columns carried wire
    loads** (`signoff sim signoff/mystram.toml hold_vdd_first --corner tt`, 2026-12-24, extracted
    array): 'timestep too small' at 6.02 ns, in the reset ticks, with the decks' largest step of
    tick/2 (1.25 ns). The 8.1 fF loads of spice/mystram.spice were the only change from the hold
    cycle that CI had run through. Fix: the three hold decks take tick/20 (0.125 ns), the nominal
    pattern decks' step; hold_vdd_first then ran through (32 of 32 bits, 256 cells held) at
    14.8 CPU-min against 1.5 before the stop.
44. **At 35 % CLK duty the start gate reopens after every CLK edge, so a CS hold of 0.5 tick is
    lost** (`ctrl_duty_lo`, ss_cold, 1.08 V, a copy of the deck at the default reltol with the
    logic's clk_idle, gclk and ld_en saved, 2026-12-24). CLK falls 0.92 ns after its edge, but
    pre_n (busy) rises only 1.19 to 1.21 ns after it, so clk_idle = clk OR busy dips to 0.13 to
    0.36 V in every one of the nine accesses, lowest 1.34 ns after the edge. While it is low the
    sg13g2_lgcp_1 start gate is open and samples CS again. In the back-to-back accesses CS is still
    high, but in the last one the deck lowered CS at 0.5 tick (1.25 ns), inside that window: the
    gate took CS low, the Johnson count was not clocked at tick 4, and pre_n, wlen and wen never
    fell (strobe_errors 3, the figures withheld). At reltol 1e-4 the same deck passed by a few tens
    of picoseconds. Fix in the bench: the logic benches now change their inputs 0.4 tick before
    the edge and hold them 0.6 tick, as the macro benches and the README state; the same copy then
    met all three rows at the default reltol. Not fixed in the logic: clk to pre_n at ss_cold
    (1.2 ns) is about the whole high phase even at 50 % duty (1.25 ns), so CS must be held until
    busy has risen, about 0.55 tick at 35 % duty. The committed decks (reltol 1e-4, 0.6-tick
    hold) met every row: `signoff sim signoff/mystram.toml ctrl_duty_lo --corner ss_cold` and
    `ctrl_duty_hi` at ss_cold, 0 strobe errors, glitches and value errors each (10.1 and 9.3
    CPU-min on a loaded machine, 2026-12-24).
45. **With wire loads on the nets across the columns the read takes 2.32 pJ** (`signoff sim
    signoff/mystram.toml pattern_nom --corner tt`, 2026-12-24, extracted array; 2.18 pJ without
    them). Cause: 8.1 fF on each of clki, pre_n, sae, wen, wlen and ra0 to ra3 (a Metal3 line over
    the array's width), charged at 1.2 V: clki eight times an access, pre_n, sae and wlen once
    each, about 0.14 pJ in all. The other figures held: 128 of 128 bits, word 16 of 16, wl_wrong
    0, access 2.68 ns (2.72 before). Not fixed: read_energy_nom stays missed. The run took 51
    CPU-min against 17 to 22 before, on a machine loaded beyond its 8 cores throughout, so the
    loads' own share of that is not known.

## Margin model (`model/`, bench `model`)

46. **Write sweeps of the model started in the wrong state** (model, tt, 0.5 to 0.9 V). With WL
    high and both bitlines at the supply, a `.nodeset` of q at the deck's first supply left some
    read-disturbed cells on their metastable point (q and qb about 0.316 V at 0.6 V), and a
    nodeset at 1.2 V put one cell (0.9 V, NF's `delvto` up) in q = 0. Cause: from a nodeset the
    operating point of a bistable cell is the Newton solver's choice. Fix: every sweep starts
    with br at 0 V, where q = 1 is the only state, raises br to the supply over the first tenth
    of the sweep and then lowers bl; a sweep that does not start in q = 1 is refused.
47. **A hold run of the model stopped at the snap** (model, fs_hot, 85 C, 0.8 V, PL's `delvto` up
    two sigma): 'timestep too small' at 5.8 s with the read deck's settings (1 fF on q, chgtol
    0.1 fC, 20 ms largest step). The stopped transient kept its partial plot, which was written
    out, and the log's error failed the run. Fix: the hold deck takes the `hold_snm` bench's
    settings (no load, default chgtol, 10 ms), which ran all 189 hold runs of that corner (47
    CPU-s in the model run).
48. **The planted NF fault gave the model no figure** (model on a copy with
    `tests/faults/nf_gate.patch`, tt and fs_hot). With NF gated by qb the half's low output
    follows its input up (52 to 81 mV over the sweep at 0.6 V and above in hold), so the
    extractor refused those curves, the model exited 1, and signoff reported the row as an
    error at every corner, which is no catch. Fix: a supply whose curves make no butterfly, or
    whose cell is not written with bl at 0 V, is left out of that margin's fit, named in the log
    and counted in `supplies_dropped`; ngspice errors and missing, garbled or stopped outputs
    still fail the run. On the clean cell this drops the write at 0.3 and 0.4 V at sf_cold only.

## Cost of the sign-off

49. **The whole `.ci/run` took 113.0 min of wall time on 8 cores, over the 80 aimed at**
    (fresh-clone CI run of commit 277f64a, 2026-12-24). Read from that run's process table and
    from hand reruns of the first 30 and 60 ns of `pattern_nom` at tt and of the first 450 ns of
    `pattern_lv` at tt (run folders of that CI run, 2026-12-24):
    - Dispatch: signoff starts runs in the order of the rows, the locked rows first. The
      project's long macro rows (the skewed low-voltage pattern, 36 CPU-min, the three hold
      decks, the wiring deck and the two duty decks) came after the locked rows' margin samples and
      the 1,600 samples of the project's skew margin rows, and started at minute 66; the skewed pattern ran until minute
      102, the faults' reruns after it.
    - The macro runs slow one another: each ngspice process of the whole macro holds about
      370 MB. The first 60 ns of `pattern_nom` took 256 s alone and 328 s with four at once;
      the first 30 ns took 154 s with two at once and 193 s with eight.
    - The nominal decks take about 20 timepoints a ns at a 0.125 ns largest step, about 5.4
      Newton iterations each. The breakpoints of the 400 MHz clock source are not what costs:
      the same excerpt with a smooth clock (tanh of a sine into the same `sg13g2_inv_2`, no
      breakpoints) took 28 % fewer accepted timepoints, 38 % more rejected ones and 7 % fewer
      Newton iterations; a 0.25 ns largest step changed the iterations by 1 %. A truncation-error
      factor (trtol) of 20 or 50 in place of 7 cut them by 17 or 23 % (4 % at low voltage); not
      taken, as it loosens the error bound of every run.
    Fix: the project's rows are ordered so that its long macro runs are dispatched first among
    them and its skew margin samples last (`signoff/mystram.toml`), and the Makefile sets glibc's
    malloc on transparent huge pages for the processes it starts (`GLIBC_TUNABLES`), which cut
    the eight-at-once excerpt from 193 s to 180 s with the same iterations and timepoints.
    Result: the fresh-clone CI run of commit c53c504 (2026-12-24) took 107.0 min of wall time
    and 659 CPU-min, with the same figures (`values.csv` equal for both configurations); the
    project's long rows started at minute 55, the skewed pattern ended at minute 93 and the
    faults' reruns took the last 11 minutes. The macro runs' CPU (36 to 42 min each) showed no
    gain from the huge pages beyond the spread between the two CI runs. Not fixed: still over the 80 minutes
    (`ci_cpu_time` in `signoff/pending`).

50. **No order of the runs brings `.ci/run` under 80 minutes: its CPU alone fills 82 minutes of
    8 cores** (fresh-clone CI run of commit c53c504, 2026-12-24: 659 CPU-min, 107.0 min). Seen:
    - 659 CPU-min over 8 cores is 82.4 min even with every core busy from the first second to the
      last, before the set-up (logic flow, array, pytest: about 5 min, mostly one thread) and the
      faults' reruns (686 s, which signoff starts after every spec item, at `-j 2` each).
    - The skewed low-voltage pattern cannot move ahead of the locked rows: with its row in a file
      of its own included before the locked limits (`include = [own, limits]`, which `signoff
      validate` accepts), `signoff run --only spec` on a copy of the project (2026-12-24, stopped
      after one minute) still started the five `pattern_lv` and three `pattern_nom` runs first.
    - The low-voltage deck is set by its largest step, not by sharing the cores: its first 450 ns
      at tt, rerun alone from the CI run's folder, took 316 s (315 CPU-s), 1,558 accepted
      timepoints of which 1,076 at the 0.35 ns cap (84 a 25 ns tick, 71 at the cap alone), 6,262
      Newton iterations (4.0 a timepoint), 48 ms an iteration, 84 % of it loading the devices;
      scaled to the whole 3,550 ns that is 41.4 CPU-min against 41.8 in the CI run with seven
      others beside it. Only a larger step away from the clock edges would shorten it, and any
      larger step is what ends a run in the step trap (item 34).
    - A margin sample's extractor (`python3 -m mystram.snm`, one BLAS thread) takes 0.42 s: about
      0.1 s of it the pyenv `python3` shim and 0.2 s NumPy's import; over the 3,240 samples about
      23 CPU-min, 3 % of the run. One column sample (`column_lv`, tt) takes 15 s, 2 s of it
      reading the netlist and the kit's models, with 416 of its 2,214 timepoints rejected.
    What 80 minutes would need: about a quarter less CPU in the macro runs (the low-voltage deck
    free of the step trap, which as read in ngspice 45's source needs its retry after a failed
    Newton solve to start the OSDI devices from the last accepted point, as it does for its
    built-in models; item 34), and a shorter tail after the spec items. The cheaper steps measured above (NumPy out of the
    extractor, the nominal decks at trtol 20, fewer rejected column steps) add up to about 10 %
    and leave the run over 80 minutes, so none was taken on its own. A second fresh-clone run,
    of commit 4c68d6a (the same decks; notes and README changed), took 117.5 min and 735 CPU-min
    (2026-12-24) with the same `values.csv`: each macro run 5 to 22 % slower than in the run of
    c53c504, the skewed pattern from minute 61 to 103, the faults' reruns 773 s; at that speed
    the run is 2.5 min inside CI's 120. Not fixed: `ci_cpu_time` stays in `signoff/pending`.

51. **A `.ci/run` on a slower machine did not end within CI's 120 minutes** (the decks of commit
    4c68d6a, which took 107.0 and 117.5 min here). The end of the run was set by two tails, not
    by the total: the skewed low-voltage pattern, one run of about 40 CPU-min that signoff
    dispatches after every locked row's samples (minute 61 to 103 in the run of 4c68d6a, alone
    for its last 16 minutes), and the faults' reruns after every spec item (773 s, the 100 column
    samples under `sa_inputs_crossed` at `-j 2`). A list-scheduling sketch of that run (the runs'
    CPU minutes in signoff's order on 8 cores) ended at 118.8 min against the 117.5 measured.
    Tried on the way (2026-12-25), not taken:
    - A larger step away from the CLK edges: a grid of temporary breakpoints every 0.35 ns from
      0.5 ns before each CLK edge to 8 ns after it and none between (ngspice's `triangle` code
      model driven by a window, largest step 1.5 ns). The first 450 ns of `pattern_lv` at tt had
      taken 996 CPU-s when stopped unfinished, against 315 CPU-s for all of it with the plain
      0.35 ns largest step: each corner of the grid cuts a step short and restarts the order at 1.
    - trtol 20 in `pattern_nom` (hand reruns of the CI run's decks, whole runs, beside three
      others): 35.7 CPU-min at tt and 32.2 at ss_cold, 8 and 11 % under the run of c53c504, but
      the access at tt went from 2.7039 to 2.7723 ns and the read energy at ss_cold from 2.0490 to
      2.0777 pJ. A looser error bound that moves locked figures by 1.4 to 2.5 %.
    - abstol 1e-10 A instead of 1e-12 A (the test of the ammeters' branch currents): 1,991 Newton
      iterations against 1,995 on the first 20 ns of `pattern_nom` at tt.
    Fix: the skewed pattern runs as two decks, `pattern_lv_skew_a` (rows 0 and 15) and
    `pattern_lv_skew_b` (rows 1 and 14), 9 accesses each, which run side by side (rows of 64 bits
    each, all 128 between them; every address pin flips between a deck's two rows and every
    scored read flips all 16 Q bits): 64 of 64 bits each, access 27.69 ns at sf_cold with VDDA at
    0.735 V, 24.5 CPU-min each (`signoff sim`, 2026-12-25). Fault `sa_inputs_crossed` is caught
    by the new row `column_lv_nominal`, the column without mismatch at each corner (five runs of
    about 15 s; 0 of 4 bits at tt on a patched copy), while `column_lv_mismatch` keeps its 100
    samples in the main run. The model runs its three decks side by side (`run_decks`): 90 s of
    wall time for 173 CPU-s at tt beside four other runs, with the same figures, so the NF fault's
    rerun at five corners, two at a time, is shorter.
    Result: the fresh-clone CI run of commit 066c560 (empty HOME, 8 cores, 2026-12-25, no other
    runs started here) took 94.8 min of wall time and 706 CPU-min (41,892 s user + 442 s sys),
    exit 0, SIGNOFF PASS for the array and SIGNOFF OPEN for the macro (46 of 47 spec items, the
    open one `read_energy_nom`), faults 3 of 3 in 176 s; `values.csv` equal to that of 4c68d6a
    for every row both runs have. It was a slow day: the five `pattern_lv` runs took 45.3 to
    50.3 CPU-min (44.7 to 48.4 in the run of 4c68d6a, 37.4 to 42.4 in that of c53c504). Minutes
    from the start: the first eight macro runs to 47.8 to 55.8, the last two `pattern_nom` runs
    47.9 to 85.5 and 50.6 to 89.5, the skew decks 66.1 to 88.9 and 90.0, the hold and wiring decks
    66 to 85, the spec items done at about 92. Not fixed: still over 80 minutes (`ci_cpu_time` in
    `signoff/pending`); what is left to gain is in the runs themselves (item 50). A second
    fresh-clone run, of commit 6ccb03c (the same decks; `run_decks` closes its logs through one
    ExitStack), took 82.6 min and 622 CPU-min (36,914 s user + 424 s sys, 2026-12-25) with the
    same `values.csv`: `pattern_lv` 35.1 to 45.7 CPU-min, the skew decks from minute 57.0 to 77.6,
    the faults' reruns 168 s, 2.6 minutes over the 80 on a faster day.

## Read energy by group and input timing

52. **The read energy had no figure by block group** (`pattern_nom_blocks`, one 0 V ammeter per
    group in series with its supply pin, did not finish within 120 minutes, item 31). Cause: the
    series ammeters. Fix: bench `energy_nom`, one write and five reads of the whole macro with each
    group on its own supply source at the same volts; the logic's cells go on one supply pin per
    group through `scripts/ctrl_energy.py` and the table `flow/energy_groups.tsv`. Its first cut
    read rows 0, 1, 14 and 15 only, so that its last read had no next access in its frame, and
    gave 2.545 pJ against `pattern_nom`'s 2.611 pJ (-2.5 %); with a write of row 1 and a read of it
    after them, the five reads are followed by reads, a write and nothing, as `pattern_nom`'s
    eight are, and it gives 2.625 pJ (+0.5 %; `signoff sim signoff/mystram.toml energy_nom
    --corner tt`, 2026-12-25, extracted array, routed logic of commit ac9eef0). By group, fJ a
    read: count 803, start gate 129, load latches 208, strobes 282, cells the flow added 81, CLK
    input buffer 414, decoder and wordline 92, precharge 330, sense amplifiers with Q 284, write
    drivers 0.01, VDDA 1.1. About 10 CPU-minutes.
53. **The logic lost its inputs at the stated hold** (review Q1, Q4). The set-up and hold decks
    `ctrl_timing_nom` and `ctrl_timing_lv` hold every sampled input only from 0.4 tick before to
    0.2 tick after its edge and give it another value at every other time. On the routed logic of
    commit ac9eef0 (`signoff sim signoff/mystram.toml ctrl_timing_nom --corner ss_cold`, and the
    others alike, 2026-12-25): nominal mode at ss_cold, 1.08 V, 22 strobe errors, 44 glitches and
    60 wrong values (the count stopped after the first access); low-voltage mode at ss_cold,
    0.665 V, 80 wrong values; both modes met at ff_hot. Cause: the load latches reopen when CLK
    falls before `busy` rises (0.875 ns at 35 % duty), and close again only through the flow's
    buffer tree on `ldw_en`. The decks apply 0.387 to 0.394 tick of set-up and 0.188 to 0.190 tick
    of hold at the pins: each window ends 0.02 tick early at the driver, because the pin changes
    about 0.01 tick after its driver's input and later than the CLK pin does. Fix: the capture of
    the logic (items 55 on).

54. **Read energy, attempt 3 of this phase: every change together is still over 2 pJ**
    (`signoff sim signoff/mystram.toml energy_nom --corner tt`, 2026-12-25, extracted array with
    the bitline spacing of item 64, routed logic with the capture of items 55 to 57 and the
    nor3_2 enables of item 62, the precharge and sense amplifier of item 63, the floorplan's wire
    estimates of item 61): 2.798 pJ, 80 bits right, access 2.73 ns, CLK-to-Q 6.19 ns. By group, fJ
    a read, against item 52: count 845 (803), start gate and enables 339 (129), load latches 198
    (208), strobes 236 (282), cells the flow added 54 (81), CLK input buffer 485 (414), decoder 91
    (92), precharge 273 (330), sense amplifiers with Q 278 (284), write drivers 0.01, VDDA 0.2.
    The array side gave 113 fJ (attempt 2, item 64: 2.517 pJ with the logic as it was), and the
    input capture that meets the 0.2-tick hold took 300 fJ back: its enables put CLK on eight cell
    inputs instead of five, and `run` and `arm` hold the start gate shut through the access
    (items 60 and 62). The best figure of the phase, 2.483 pJ (item 66, a NAND3 predecoder and a
    NOR latch on top of attempt 2, logic as it was), came from a logic that loses its inputs at
    the stated hold (item 53). What is left: the count and its clock (845 + 485 fJ) are above the
    floor of eight gated flop toggles and eight ticks of the clock's input load, and a read that
    limits the bitline swing needs the wordline's end timed by a replica of the cell (item 65).
    The first `pattern_nom` run of this design at ss_cold (`signoff sim`, 2026-12-25) stopped in
    ngspice's step trap at 387 ns, 'timestep too small', with every bit read right until then
    (80 bits, word 16). Fix: the nominal decks' largest step (pattern_nom, wiring_nom,
    energy_nom) from tick/20 to 0.1 ns, as the low-voltage deck's was cut in item 34. In the
    fresh-clone CI run of that commit (9d813a7, 2026-12-25) `pattern_nom` ran through at ss_cold
    (128 bits, access 2.892 ns), but `pattern_lv` at fs_hot stopped in the trap at 2.78 us with the
    0.35 ns step (64 bits read right until then). Fix: the low-voltage decks' largest step 0.25 ns,
    which item 34 had found to carry sf_cold through at 1.19 times the CPU of 0.35 ns.

## Logic and clock for the read energy

55. **The start gate and the load latches reopened when CLK fell before `busy` rose** (review Q1,
    item 53, `signoff/pending` row `ctrl_start_gate_hold`). `clk_idle` was CLK OR `busy`, and
    `busy` comes from the count, one flop and two gates after the start gate: at 35 % duty CLK
    falls first, so the gate sampled CS again and the latches took inputs that had changed
    0.2 tick after the edge. Fix: `clk_idle` is CLK OR `run`, where `run` is the start gate's own
    output AND `arm` from the tick-0 edge and `j[3]` from tick 3, and `arm` is cleared by `j[3]`,
    so CLK falling in tick 7 ends the access as before. `ldw_en` is two gates of eight latches
    with no clock tree (`CTS_ARGS` names a single-sink net, which CTS skips). logic_tb: 416
    accesses, 17,178 checks, `failures = 0`, `x_outputs = 0` (`make logic-tb`, 2026-12-25). On the
    routed logic with nor2b/nor2 enables on `clk_idle` (`signoff sim signoff/mystram.toml
    ctrl_timing_nom --corner ss_cold`, and `ctrl_timing_lv`, 2026-12-25): strobe errors and
    glitches 0 in both modes, but 48 wrong values in each (item 57).
56. **The first `arm`, two cross-coupled gates, stopped ngspice's operating point**
    (`ctrl_timing_nom` at ss_cold, 2026-12-25): 'timestep too small' at the initial point with
    every node NaN, though the pair's output is fixed while RSTN is low; `ctrl_check` at tt and
    ss_cold had run through on the same netlist. The same deck by hand converged with the old
    logic and with the pair's loop cut. Fix: `arm` is a kit latch (`sg13g2_dllrq_1`, open while
    `gclk` is low, reset by `j[3]` or RSTN).
57. **The load latches closed too late for a 0.2-tick hold** (`ctrl_timing_nom`, ss_cold, 1.08 V,
    48 wrong values, 2026-12-25). At 0.5 ns after the edge the address pins had changed while
    `ld_en` was still high: the enable closed through the macro's CLK buffer, the `u_ckidle` or2
    and the nor2b. Fix tried first: nor3 enables of CLK, `run` and CS, which close one gate after
    the buffer: nominal mode met every row at ss_cold, but in low-voltage mode the heavier `run`
    lost the start gate's race (3 strobe errors, 8 glitches, 40 values). With `clk_idle` in place
    of `run` the start gate's own hold was lost in both modes (3, 8 and 8). Fix kept: the nor3
    enables take a copy of `run` (`u_runld`), so `run` drives `u_ckidle` alone: nominal mode met at
    ss_cold (0, 0, 0; set-up 0.390 tick, hold 0.188 tick at the pins) and at ff_hot (0, 0, 0;
    0.392 and 0.187 tick), low-voltage mode at ff_hot (0, 0, 0; 0.394 and 0.187 tick). Not
    fixed: low-voltage mode at ss_cold, 0.665 V, 3 strobe errors, 8 glitches and 24 wrong values
    (`ctrl_timing_lv`). CLK
    now reaches eight cell inputs behind the macro's `sg13g2_buf_1`, and at 0.665 V the closing
    of the start gate and of the latches from the CLK pin takes about the 0.2 tick of hold
    (5 ns); with five inputs (nor2b and nor2 enables on `clk_idle`) the start gate met it and the
    latches did not.
58. **At 35 % duty the clock-gating check of `jck[1]` failed by 0.190 ns** (`flow/run.sh`, slow
    corner, 2026-12-25), and the resizer put two `sg13g2_buf_1` on `j[0]`. STA gave `j[0]` the
    clock through `gclk` (0.59 ns after the edge) at both of its ticks, so `keep[1]` arrived
    after CLK fell. At tick 0, the only tick clocked through `gclk`, `j[0]` only rises, which
    enables `jck[1]` (a late arrival only shortens its low phase) and leaves `s3_n` high. Fix: the
    `gclk` arc of `u_jg0s` is cut for timing, so `j[0]` is timed from its tick-4 clock: gating
    setup slack 0.056 ns at the slow corner, 0.519 ns at the fast one, the two buffers gone. The
    hold buffer on `j[3]` to `j[0].D` guarded a path that is never clocked (`jck[0]` has no
    rising edge at ticks 3 and 7); a hold exception replaces it, hold slack 0.242 and 0.108 ns
    (`make ctrl`, 2026-12-25).
59. **A die sized to the logic did not shorten its wires by itself.** With a power grid of its own
    (`flow/pdn.tcl`: Metal1 rails, Metal4 straps at 15.12 um) the die went from 108.5 um (the
    platform's TopMetal ring and 75.6 um straps, item 36) to 51.6 um at 55 % utilisation and
    45.9 um at 70 %, but the net capacitance went from 364 to 416 and 370 fF, and `clk` from 7.1 to
    8.2 and 12.9 fF: the placer packs the cells at its density target in either die, and the pins
    on the die's edges spread the clock gates. Fix: the cells on `clk` fixed in the first row
    beside the CLK pin (`flow/clock_gates.tcl`): `clk` 3.7 fF with five of them, 5.9 fF with
    eight. `ctrl_check` at tt (2026-12-25, the logic alone before item 57; e_ctrl_read_pj and the
    CLK driver's e_clkpin_read_pj): 1.633 + 0.247 pJ on the old die, 1.659 + 0.261 pJ on the
    51.6 um die, 1.666 + 0.205 pJ with the gates fixed on the 45.9 um die, 9 fJ less in all: the
    shorter `clk` is offset by longer count nets.
60. **Attempt 1 on the logic and clock together left the read energy where it was** (`signoff sim
    signoff/mystram.toml energy_nom --corner tt`, 2026-12-25, extracted array; items 55, 58 and 59
    with the gate-pair `arm` and nor2b enables): 2.6223 pJ against 2.625 pJ. By group, fJ a read,
    against item 52: count 857 (803), start 239 (129), load latches 199 (208), strobes 269 (282),
    cells the flow added 0.3 (81), CLK buffer 351 (414), decoder 91 (92), precharge 326 (330),
    sense amplifiers 289 (284), write drivers 0.01, VDDA 1.4. The CLK buffer and the flow's cells
    gave 144 fJ, and the start hold and the count's longer nets took 164 back.
    Attempt 2, the committed logic (items 56 to 58, nor3 enables on CLK, `u_runld`), same bench
    and day: 2.8684 pJ, 0.246 pJ more. By group: count 838, start 311, load latches 206, strobes
    259, cells the flow added 55 (a placement buffer on `j[3]`), CLK buffer 480, decoder 91,
    precharge 344, sense amplifiers 283, write drivers 0.01, VDDA 0.7. The three nor3 enables put
    CLK on eight cell inputs instead of five, which the CLK buffer (+129 fJ against attempt 1) and
    the enables themselves (start +72) pay on every tick. Not fixed: the input hold at 0.2 tick
    costs this clock load with these cells, and read_energy_nom stays missed.
61. **The top-level wire estimates could not go in alone.** `benches/gen_benches.py` copies the
    top level of `spice/mystram.spice` into every macro deck, so new loads there leave eleven
    generated decks stale (`make benches`) and a test that expects 8.1 fF on nine nets fails. The
    estimates (strobes at 1 um spacing, 92 + 2 x 39.5 = 171 aF/um, 15.0 fF; `wd[i]` as a bus at
    0.24 um, 190 aF/um, 0.52 to 16.17 fF; `clki` and `wlen` 1.8 fF; `ra` 3.8 fF) went in with
    the generator rerun and its test updated to the new loads.
    Measured on a copy of the committed logic with the estimates in and the decks regenerated
    (`energy_nom`, tt, 2026-12-25): 2.7951 pJ against 2.8684, 80 bits right; CLK buffer 406 fJ
    (480, `clki` 1.8 fF instead of 8.1), strobes 273 (259, `pre_n` and `sae` 15.0 fF instead of
    8.1), the other groups within 10 fJ.

62. **The load-latch enables were runts at 0.665 V, ss_cold** (`ctrl_timing_lv`, ss_cold, on the
    logic of item 60, 2026-12-25): 3 strobe errors, 8 glitches and 24 wrong values. The low byte of
    D (the latches on `ldw_en[0]`) was never loaded, and the read after a write at 65 % duty kept
    the write's WE and address, so its wordline fell at tick 5 and `sae` never rose. A 0.3-tick
    hold gave the same figures, so the hold was not the cause. Cause: the three-PMOS pull-up of
    `sg13g2_nor3_1` rises too slowly at 0.665 V and -20 C for the 0.35 tick that CLK is low at
    65 % duty. Fix: `sg13g2_nor3_2` for `u_ld`, `u_ldw0` and `u_ldw1`. Both decks then meet every
    row at ss_cold and ff_hot (0 strobe errors, glitches and wrong values; set-up 0.388 to 0.394
    tick and hold 0.187 to 0.189 tick at the pins); the flow 0 violations, gating set-up slack
    0.051 ns at the slow corner; logic_tb 0 failures. The nor3_1 enables also failed in the macro
    at nominal ss_cold (`pattern_nom`, 2026-12-25: four bits of word W stayed high, the low byte
    of the second of two writes back to back not loaded), which the set-up and hold decks did not
    see while they ran a write and a read at each duty. They now run two writes back to back,
    the second flipping every data bit, before each read: on the nor3_1 netlist
    `ctrl_timing_nom` at ss_cold gives 8 wrong values, on the nor3_2 one 0.

## The array side of the read energy

63. **The lighter precharge and sense amplifier came back without the step trap.** The second
    phase's attempt 3 (precharge pull-ups 0.30 um, equaliser 0.15 um, no reset devices on the
    sense amplifier's x1/x2) had been taken back when `pattern_lv` at tt stopped in the step trap
    with the 0.5 ns largest step (items 31 and 34). With the 0.35 ns step it ran through at every
    corner, together with the bitline spacing of item 64 (`signoff sim signoff/mystram.toml
    pattern_lv --corner tt,ss_cold,ff_hot,sf_cold -j 5`, and fs_hot alone, 2026-12-25, extracted
    array, routed logic; wall minutes on a shared machine, about 0.96 of them CPU):

    | corner | bits | wl_wrong | t_access ns | e_read pJ | minutes |
    |---|---|---|---|---|---|
    | tt | 128 | 0 | 25.961 (26.184 before) | 0.817 (0.849) | 26.3 |
    | ss_cold | 128 | 0 | 30.166 (31.334) | 0.715 (0.750) | 27.8 |
    | ff_hot | 128 | 0 | 25.453 (25.465) | 1.085 (1.126) | 27.0 |
    | sf_cold | 128 | 0 | 27.392 (27.693) | 0.730 (0.765) | 26.7 |
    | fs_hot | 128 | 0 | 25.897 (26.000) | 0.761 (0.792) | 22.4 |

    No corner stopped, so the 0.25 ns step was not needed. The column without and with mismatch
    (`signoff sim signoff/mystram.toml column_lv --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
    --samples 20`, 2026-12-25, 14 min for the 105 runs): 4 of 4 bits in every run, the smallest
    bitline split at sae 678 mV of 400. By group (`energy_nom`, tt, 2026-12-25, array as drawn
    before item 64): 2.577 pJ against 2.625 (item 52), of which precharge 322.6 fJ (330),
    sense amplifiers 278.9 (284) and the strobes 248.3 (282, the lighter `pre_n` and `sae`
    loads); decoder 91.7 and the other logic groups within 2 fJ of item 52.
64. **Three quarters of each bitline was the vss line beside it** (review P9; bl0 8.10 fF
    extracted, 5.96 of it to the vss Metal2 line 0.24 um away). Fix: the bitline leaves its
    contact on a Metal1 jog at the cell's top edge and runs 0.60 um from the vss line
    (`X_BL` in layout/mystram_array.py); the cell stays 5.49 x 1.78 um, drc and lvs clean
    (`signoff run signoff/mystram_array.toml --only drc,lvs`, 2026-12-25). Extracted
    (`signoff extract signoff/mystram_array.toml`): bl0 5.58 fF, br0 5.63 fF. Positions tried
    (bitline centre from the cell's edge, bl0): 0.44 (as drawn before) 8.10 fF, 0.65 5.91,
    0.80 5.58, 1.00 5.62, 1.15 5.80; further in, the lines to vdda, to the neighbouring line
    and to q grow faster than the vss share falls. The cost is coupling to the storage nodes:
    bl to q 114 aF a cell (66 before), br to qb 130 aF (79), so the q/qb asymmetry of review P8
    stays in the same proportion. Read energy with attempt 3 (`energy_nom`, tt, 2026-12-25):
    2.517 pJ, precharge 263.0 fJ (-59.7), every other group within 1 fJ.
    The other rows with attempt 3 and this spacing (`signoff sim signoff/mystram.toml BENCH
    --corner C`, 2026-12-25, extracted array, routed logic):

    | bench, corner | figures | wall minutes |
    |---|---|---|
    | pattern_nom, tt | 128 bits, word 16, wl_wrong 0, access 2.669 ns, read 2.504 pJ (2.611 before) | 26.2 |
    | pattern_nom, ss_cold | 128 bits, word 16, wl_wrong 0, access 2.759 ns, read 1.960 pJ | 23.2 |
    | pattern_lv_skew_a, sf_cold, VDDA 0.735 V | 64 of 64 bits, access 27.344 ns | 15.2 |
    | pattern_lv_skew_b, sf_cold, VDDA 0.735 V | 64 of 64 bits, access 27.346 ns | 15.2 |
    | periph_check, tt | precharge 19.4 fJ a read a column (6 fF wire), 16 sense amplifiers 0.268 pJ, sae to Q 0.246/0.273 ns | under 1 |
    | hold_cycle, tt | 32 of 32 bits after the hold, 256 cells held, highest wordline 55.0 mV | 10.3 |
    | hold_vdd_first, tt | 32 of 32 bits, 256 cells held, highest wordline 16.0 mV | 10.5 |
    | hold_vdda_late, tt | 32 of 32 bits, 256 cells held, highest wordline 16.0 mV | 11.0 |
    | wiring_nom, tt | 64 of 64 bits, wl_wrong 0 | 11.4 |
    | standby, ff_hot, 0.4 V | 0.210 uA, 256 cells held, highest wordline 84.6 mV | about 3 |

    The array's configuration (`signoff run signoff/mystram_array.toml -j 1`): SIGNOFF PASS, drc,
    lvs, pex, the tiling fault caught, array_standby_0v4 0.249 uA at ff_hot (0.010 to 0.249 over
    the three corners). Fault `sa_inputs_crossed` on a patched copy: column_lv_nominal 0 of 4
    bits at tt.
65. **A weak read timed inside the decoder does not track the cell.** Tried on a copy of
    periph_check (decoder and one column, 2026-12-25): the wordline drivers fed from a rail with a
    weak header for reads and a strong one while `wen` is high, and a chain of three to five
    long-channel inverters on `wlen` that ends the read wordline early. At tt the best sizing
    (header 0.30/0.13 um, three stages of L 0.40 um) held the split to 340 mV, and the column's
    precharge took 5.1 fJ a read against 19.4 (-229 fJ for 16 columns) for +7 fJ in the decoder.
    But the same sizing split 76 mV at ss_cold and 800 mV at ff_hot, and in low-voltage mode the
    wordline peaked at 325 mV (tt, 0.7 V) and 202 mV (ss_cold, 0.665 V), with no split at all:
    the header's current and the chain's delay do not scale with supply and corner as the cell's
    read current does. Sizings that keep 234 to 344 mV at ss_cold saved only 94 to 168 fJ at tt
    less 12 to 20 fJ in the decoder, and swung fully at ff_hot. Not taken. A weak read needs the
    low-voltage mode to keep the full wordline (a registered MODE from the logic, which the
    decoder does not receive) and its end timed by a replica of the cell's read path rather than
    by gate delays.
66. **wlen into the upper predecoder and a NOR latch in the sense amplifier: measured, not
    landed.** Two smaller cuts, tried together on copies of the design with attempt 3 and the
    bitline spacing of item 64. The decoder took `wlen` as the third input of the ra3:ra2
    predecoder (NAND3, series NMOS 0.80 um) and a NOR2 per row (series PMOS 0.40 um), so that
    only the selected predecoder line swings in an access, where the `wlen_n` line swung 15 fF of
    gate in all 16 rows. The sense amplifier's SR latch became a NOR latch set and reset by s1 and
    r1 directly (PMOS 0.20, NMOS 0.15 um), which drops the second pair of isolation inverters.
    Block figures (periph_check on the copies, 2026-12-25): decoder 70.7 to 55.4 fJ a read at tt
    (56.3 to 44.0 at ss_cold), WL rise from `wlen` 0.227 to 0.218 ns at tt and, in dec_check at
    0.665 V, 3.85 to 4.16 ns at ss_cold, every code one-hot at tt and ss_cold in both modes; 16
    sense amplifiers 0.269 to 0.242 pJ at tt, sae to Q 0.247/0.272 ns (read 0/1) to 0.312/0.195
    at tt and 0.407/0.442 to 0.533/0.313 at ss_cold. By group (`energy_nom`, tt, 2026-12-25):
    2.483 pJ against 2.517, decoder 71.0 fJ (-20.7), sense amplifiers 260.5 (-19.1), strobes
    252.7 (+4.1, the NAND3 inputs on `wlen`), access 2.711 ns (2.657). The column with the NOR
    latch read 4 of 4 in all 100 mismatch samples and at the five corners without mismatch
    (smallest split at sae 678 mV, 2026-12-25). Whole macro on the copy, ss_cold: pattern_nom 128
    bits, word 16, access 2.843 ns (2.759), read 1.932 pJ (1.960); pattern_lv 128 bits,
    wl_wrong 0, access 31.363 ns (30.166), read 0.703 pJ (0.715), 27 wall minutes. Not landed:
    both change the wordline and the read path, and the other whole-macro rows (pattern_lv at four
    more corners, pattern_nom at tt and ff_hot, the skewed, hold and wiring decks) did not fit in
    the time left after items 63 and 64.

## Model repairs

67. **The model's sigma was untested** (review Q2). A variance put in place of the sigma in
    `Curve.from_lobes`, one sigma stepped in `steps()` while `lobes_from_gradients` still halves the
    shift, and the NMOS `factuo` figure doubled in `model/kit.py` each passed every pytest case.
    Cause: the cases checked the Gaussian algebra and the lobe extraction but no figure that runs
    from the PDK's mismatch to a fitted sigma. Fix: known-answer cases for the fitted sigma (12.8 and
    9.0 mV given, 12.8 and 9.0 mV read back at 0.665 V; a sigma growing with supply), for the steps
    (two sigmas of each parameter) and for the whole chain on a linear cell (sqrt(sum (dL/dp)^2
    sigma_p^2) for the cell's five devices), and the PDK's figures typed in with their title and
    section. Each mutant run once on a scratch copy (`pytest tests/test_model.py`, 2026-12-25):
    variance for sigma 5 of 51 cases failed, one sigma stepped 2 failed, NMOS `factuo` doubled 3
    failed, and the lobe sigma taken as the variance (no square root in `Lobes.sigma`) 10 failed.
68. **The model dropped the supplies where the cell fails, without limit** (review Q3). Item 48's
    fix left every supply with no butterfly or no write out of the fit, so a half stuck at mid-rail
    could give a wide margin. Fix: such a supply is a failed supply, with margin 0 and P_fail 1;
    a fit covers only runs of four or more supplies with no failure among them; a printed supply
    that no fit reaches scores 0 and P_fail 1; input that is not a triangle, outputs off the rails,
    an output that rises from the input's low end to its high end, or a deck in which no write
    sweep holds q = 1 fail the run; supplies with lobes that no fit uses are printed as
    `supplies_dropped` and held to 0 by row `model_supplies_dropped`. On the clean cell
    (`signoff sim signoff/mystram.toml model --corner C`, every corner, 2026-12-25, model) the
    figures are unchanged and `supplies_dropped` is 0; at sf_cold the write fails at 0.3 and 0.4 V
    and is fitted from 0.5 V. The planted `nf_gate` on a patched copy (same command, 2026-12-25):
    `model_read_snm_0v665` 38.14 mV at ff_hot (no supply dropped) and 32.63 mV at fs_hot (the hold
    fails from 0.6 V, so 0.3 to 0.5 V are dropped and the hold prints 0 at 0.4 and 0.3 V), both
    under the 45 mV limit, with the run ending in figures.
69. **The first swap check failed the run on a real cell** (model, sf_cold, the clean cell). It
    required each write sweep to start with q = 1 while br is at 0 V; with AX's threshold two sigmas
    up at 0.3 V the cell stays at q = 0 there (V(q) - V(qb) = -281.7 mV), which is the cell's
    failure and looks exactly like swapped columns in one file. On the `nf_gate` copy at fs_hot a
    cell lost q = 1 while br rose at 0.3 V. Fix: a swap is told by the whole deck (one `wrdata`
    line writes every file), and a run that has lost q = 1 when bl starts to fall fails its supply.
    Before this repair such a sweep was passed whole to the trip search, which would have taken
    the flip during br's rise as a clean write at bl = the supply.
70. **The SNM extractor's answer on a butterfly with a third stable point depends on the
    sampling** (model's read half with `nf_gate`, fs_hot, 1.2 V, nominal). Its low output stays at
    0.39 to 0.77 V, and the curves cross five times. The whole file (1,015 rows) gives two lobes of
    31.8 mV; every 2nd, 4th, 8th or 16th row gives "curves part on the wrong side of their
    crossing", as did a shifted run of the same supply. So a supply where the cell has a mid-rail
    state can be fitted with small positive lobes instead of failing. Not repaired: the extractor
    (`mystram/snm.py`) would need to count the crossings and refuse more than three. The model's
    case `test_a_third_stable_state_fails_its_supply` uses every 4th row.

## The sequencer

71. **A Gray count puts fewer inputs on the clock but costs more than the Johnson count**
    (`signoff sim signoff/mystram.toml seq_compare --corner tt`, 2026-12-25, the kit's cells
    without wire, 1.2 V, fJ an access of 8 ticks). Both counts clock each bit only at the tick it
    toggles, so both make the least eight flop toggles an access. The 4-bit Johnson count with
    its four xnor2 enables and four or2 clock gates: 704 in the count, 196 in the clock buffer,
    900 in all. A 3-bit Gray count with a parity pair of xor2, a nand2 and a nand2b for its
    toggle terms and three or2 clock gates: 800 in the count, 171 in the clock buffer, 971 in
    all. One clock input fewer saves 25 fJ, and the parity logic, which switches on every tick,
    takes 96 fJ more. Not taken: the Johnson count stays, and its decode of the strobes needs no
    more than two-input gates.
