Design review table
===================

The project's one table of design-review findings: the review of the plan (DR1 to DR7), the second
review of the plan (S1, S2), the review of the first phase (R1 to R9), the review of the second
phase (P1 to P10, and its small items), the review of the third phase (Q1 to Q5) and the review of
the fourth phase's plan (E1 to E4). Each row gives the failing
case, its severity (high: a wrong read or write or a missed limit; medium: a check that could pass
a wrong circuit; low: wording, claims, tests), the fix or the reason for none, the test or run that
covers it, and its status. Figures are schematic unless marked extracted, each from the run named
(``signoff sim signoff/mystram.toml BENCH --corner C`` or the CI run of ``signoff run`` named in the
README).

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 22 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - DR1
     - The control flops alone exceed the 2 pJ read (about 30 flops clocked 8 ticks)
     - high
     - Johnson count clocked only at its toggles, once-loaded latches, strobes decoded
       (``rtl/mystram_ctrl.sv``); lighter precharge and sense-amplifier loads (attempts 2 and
       3: measured, taken back, notes/failures.md item 31); a design bench that breaks the read energy down by block (its run at tt has not
       finished: ``energy_breakdown``)
     - row ``read_energy_nom`` (pattern_nom, tt); ``pattern_nom_blocks`` (``e_logic_pj`` ...
       ``e_array_pj``); ``ctrl_check``
     - open: missed, pending with its attempts (``signoff/pending``; README; notes/failures.md item 31)
   * - DR2
     - The inverse pass's first read proves nothing; access time has no edge
     - high
     - Inverse pass read 1, 0, 15, 14 after one unscored read; each scored read flips all Q; a
       missing edge withholds ``t_access_ns``
     - ``pattern_nom``, ``pattern_lv``, ``column_lv``; pytest ``tests/test_gen_benches.py``
     - closed
   * - DR3
     - A model linearising the minimum of two lobes has no spread
     - high
     - Extractor returns both lobes; the model (``model/``) takes each lobe's sensitivities and the
       minimum of the two correlated lobes
     - pytest ``tests/test_snm.py`` and ``tests/test_model.py``; rows ``model_*``; fault ``nf_gate``
     - closed: ``model_read_snm_0v665`` met at every corner (122.8 mV at fs_hot), the mean at 0.7 V
       within 0.6 % of the 40 seeds (doc/model.md)
   * - DR4
     - The sense code read live can skip the end tick
     - high
     - Selected code latched at tick 0; strobes cleared at tick 7 whatever the code
     - ``ctrl_check`` (codes changing mid-access), rows ``ctrl_duty_*``; the Icarus bench case and
       fault 4 come with the logic bench
     - closed: the Icarus testbench (``tb/``) changes MODE, SDN and SDL inside accesses (rows
       ``logic_failures``, ``logic_reset_x``), and fault ``code_mode`` fails ``logic_failures``
   * - DR5
     - CI time does not add up (17 macro runs, 200 column runs)
     - medium
     - Lean drivers, nominal rows at the corners' own temperatures, column bench of 4 reads;
       the step trap that holds the low-voltage deck at a 0.5 ns largest step is not removed,
       and no step or tolerance setting tried halves a macro run (notes/failures.md 29, 33);
       column_lv and read_snm with chgtol at 0.1 fC and larger steps, the crossed sense amplifier
       caught by the column (notes/failures.md 27, 30)
     - the whole ``.ci/run``'s CPU time, in the README
     - open: the whole CI took 293 CPU-minutes against the 160 aimed at (fresh clone of 7b3da9d);
       with the third phase's rows 94.8 min and 706 CPU-minutes against 80 minutes of wall time,
       after the skewed pattern was split into two decks and the crossed sense amplifier moved to
       ``column_lv_nominal`` (fresh clone of 066c560, README; notes/failures.md 49 to 51;
       ``signoff/pending``: ``ci_cpu_time``)
   * - DR6
     - Write trip at 0.665 V short with a strong minimum pull-up
     - high
     - AX 0.40/0.13, PL 0.15/0.80 (``spice/st_cell.spice``)
     - row ``write_trip_0v665`` and ``write_trip_skew_*``, 40 seeds, every corner, both temperatures
     - met: 98.2 mV at sf_cold, -20 C (equal supplies), 68.7 mV at ss_cold, -20 C (VDD 0.665 against VDDA 0.735 V)
   * - DR7
     - With VDD off the wordlines float, held only by junction leakage
     - low
     - Plan reworded; the hold benches print the highest wordline
     - ``standby`` (``wl_max_mv``), ``hold_cycle`` (``wl_hold_mv``)
     - held: highest wordline 78.5 mV in standby (ff_hot, 0.4 V, extracted, CI run in the README) and 36 mV in the hold cycle (ff_hot, extracted)
   * - S1
     - The macro benches simulate the Yosys netlist, not the routed one (no clock tree, hold
       buffers or wires; at 0.665 V no Liberty checks it)
     - medium
     - Take the flow's final netlist into the macro benches once the flow exists
     - the flow's netlist in ``pattern_lv`` and ``read_energy_nom``
     - closed: the macro simulates the flow's routed netlist with its extracted capacitance
       (doc/logic.md); ``pattern_lv`` at every corner with it (notes/failures.md item 34); the read
       energy rose 0.28 pJ with it (item 42)
   * - S2
     - The control structure exceeds the read energy by the plan's own flop figures
     - high
     - As DR1; the logic's share measured by block in the bench
     - row ``read_energy_nom``; ``e_logic_pj`` of ``pattern_nom_blocks``
     - open, as DR1
   * - R1
     - VDD 0.665 V against VDDA 0.735 V lowers the write trip (about 58 mV estimated); VDD above
       VDDA lowers the read SNM
     - high
     - Cell supply ``vdda`` apart from ``vdd`` in the margin benches; PL lengthened 0.50 to 0.80 um
     - project rows ``write_trip_skew_lv``, ``write_trip_skew_nom``, ``read_snm_skew_lv``,
       ``read_snm_skew_nom`` (40 seeds, every corner, both temperatures)
     - met at the first attempt: write 68.7 mV (low voltage) and 329.6 mV (nominal), read 91.7 and 88.2 mV (notes/failures.md item 24)
   * - R2
     - A swapped address, data or Q net, or a decoder that also fires another row, passes
     - medium
     - Decoder over 16 codes; every wordline checked in every access; word 36C9h at row 10 and
       its complement at row 5; every ``a`` and ``d`` pin of ``ctrl_check`` driven apart, every
       ``ra`` and ``wd`` sampled; scoring as one loop over a table of accesses
     - rows ``dec_one_hot``, ``dec_one_hot_lv``, ``pattern_nom_word``, ``pattern_nom_wl_wrong``,
       ``pattern_lv_wl_wrong``, ``ctrl_duty_*_values``
     - built; figures in the README (CI run); the decoder bench flags a swap of two address lines (8 codes wrong, run by hand on a copy of the deck)
   * - R3
     - Standby passes with the array unpowered; retention is not counted; no bench cycles VDD
     - medium
     - Cells counted against their ``.ic``; the current printed only if all 256 held and it is
       above a floor; a hold-cycle bench
     - rows ``standby_0v4``, ``standby_retention``, ``hold_cycle_bits``, ``hold_cycle_cells``,
       ``array_standby_0v4``
     - built: 256 of 256 cells held in standby (ff_hot, 0.4 V, extracted) and through the hold cycle (tt in CI; ff_hot and ss_cold run once, notes/corners.md)
   * - R4
     - A lobe sign slip and ``wtv_mv`` x10 pass the extractor's tests; a fixed band drops the true
       crossing; the write trip writes one side only; bare ``pytest`` cannot import the package
     - medium
     - Metastable crossing between the stable ones; mirrored, skewed and CLI known-answer cases;
       both sides written, the worse kept; ``conftest.py`` at the root
     - pytest ``tests/test_snm.py``; ``write_trip``
     - closed
   * - R5
     - Access time taken at Q's 50 % crossing, not at valid data
     - medium
     - Q timed to the deck's valid level (80 % rising, 20 % falling)
     - row ``access_nom``
     - closed; figure in the README (CI run)
   * - R6
     - The first write was lost with a quarter tick of set-up; cause unknown
     - high
     - Cause: the d-latch enable four stages from CS on a minimum gate (notes/failures.md item
       20); now two stages, an sg13g2_nor2_2. Set-up, hold and duty cycle stated in the README
     - ``ctrl_setup`` (one write after reset, set-up and duty swept); rows ``ctrl_duty_lo_*`` (35 %)
       and ``ctrl_duty_hi_*`` (65 %) at ss_cold
     - closed: the duty rows met at ss_cold (``signoff sim``, schematic); set-up, hold and duty cycle in the README
   * - R7
     - Figures that name no run
     - low
     - Each figure names its run or is gone (README logic figures, failure 7's offset, the
       pending row's sigma); ``notes/review.md`` removed
     - README, notes/failures.md, signoff/pending
     - closed
   * - R8
     - ``v2spice.py`` takes an empty pin; stale ``x`` after a failed measure in ``ctrl_check``;
       ``periph_check`` loads WL0 with 0.30 um gates; stale sizes in comments; ``gmid.py`` untested
     - low
     - Empty pin refused and the cell count compared with Yosys's; every measure starts from a
       sentinel; 0.40 um loads; comments match the devices; ``tests/test_gmid.py``
     - pytest; ``periph_check``
     - closed
   * - R9
     - Two review tables
     - low
     - This table; ``notes/review.md`` removed; the plan now carries the first phase's four finds,
       so their ``plan_*`` rows left ``signoff/pending``
     - this file
     - closed
   * - P1
     - R2 not closed at the top level: ``ra1``/``ra3`` swapped on ``xdec`` and ``wd2``/``wd4`` on
       ``xcol2``/``xcol4`` left ``pattern_nom`` at 128 bits, word 16, ``wl_wrong`` 0
     - medium
     - Deck ``wiring_nom`` (generated): rows 1, 2, 4 and 8 written with 00FFh, 0F0Fh, 3333h and
       5555h, so every column has its own 4-bit code, read back and scored by level, with every
       wordline checked in every access
     - rows ``wiring_nom_bits`` and ``wiring_nom_wl_wrong`` (tt); both swaps run once on copies
       (notes/review_runs.md)
     - met: 64 of 64 bits, ``wl_wrong`` 0 (tt, extracted, 2026-12-24); the address swap gives
       ``wl_wrong`` 4 and 4 missing wordline edges, the data swap 60 of 64 bits, so both rows fail
   * - P2
     - The macro's retention count passed an unpowered array (``vvdda vdda 0 0``: 256 cells held),
       since its threshold was a fifth of v(vdda)
     - medium
     - Threshold from a reference source of its own (``vref``, the bench's ``{vdd}``) in
       ``standby`` and the three hold decks, as in ``array_standby``
     - row ``standby_retention`` (ff_hot, 0.4 V); the unpowered case run once on a copy
       (notes/review_runs.md)
     - met: 256 cells, 0.213 uA (ff_hot, 0.4 V, extracted, 2026-12-24); with VDDA at 0 V, 0 cells
       held and no current printed, so ``standby_retention`` and ``standby_0v4`` fail
   * - P3
     - ``pattern_lv`` at sf_cold stopped at 0.518 us with 'timestep too small'
     - high
     - Largest step 0.35 ns in ``pattern_lv`` (commit 985603a)
     - row ``pattern_lv`` at every corner
     - fixed: all five corners ran through with 128 bits each, with the routed logic and the wire
       loads (``signoff sim``, 2026-12-24, notes/failures.md item 34) and in the CI run named in the
       README; at sf_cold with VDDA at 0.735 V the deck also ran through (P4). With the logic's
       new capture, fs_hot stopped at 2.78 us with 0.35 ns, so the step is 0.25 ns now (item 54)
   * - P4
     - Every macro deck tied VDDA to VDD, and the hold cycle brought both back together
     - high
     - ``pattern_lv`` takes VDDA as its own parameter (default ``{vlv}``); decks
       ``hold_vdd_first`` (VDDA ramps back after VDD is up, then CLK and RSTN) and
       ``hold_vdda_late`` (VDD back, CLK running, RSTN released, then VDDA, up at least two ticks
       before the first read)
     - rows ``pattern_lv_skew_a`` and ``pattern_lv_skew_b`` (sf_cold, VDD 0.665 V, VDDA 0.735 V;
       the pattern's rows 0 and 15 in one deck, 1 and 14 in the other), ``hold_vdd_first_bits``,
       ``hold_vdd_first_cells``, ``hold_vdda_late_bits``, ``hold_vdda_late_cells`` (tt)
     - met at the first attempt (extracted, 2026-12-24): the skewed pattern 128 of 128 bits,
       ``wl_wrong`` 0, access 27.7 ns at sf_cold; VDD first and VDDA late each 32 of 32 bits and 256
       cells held at tt (notes/corners.md). Since 2026-12-25 the skewed pattern runs as two decks,
       so that it no longer ends the sign-off alone: 64 of 64 bits each, ``wl_wrong`` 0, access
       27.69 ns (``signoff sim``, sf_cold, VDDA 0.735 V; notes/failures.md item 51)
   * - P5
     - ``pre_n``, ``sae``, ``wen``, ``wlen``, ``ra`` and the buffered clock cross the 16 columns
       with no wire load, so the read energy is optimistic
     - medium
     - 8.1 fF on each of the nine nets in ``spice/mystram.spice``: Metal3 at 0.20 um, 92 aF/um from
       the kit's tech LEF, over the array's 87.84 um; the logic's own nets take the flow's
       extracted values with its routed netlist (S1)
     - row ``read_energy_nom``; every macro deck
     - open: with the loads the read takes 2.32 pJ against 2.18 (``pattern_nom``, tt, extracted,
       2026-12-24: 128 bits, word 16, access 2.68 ns), so ``read_energy_nom`` misses by more
       (notes/failures.md item 45); with the routed logic as well, 2.61 pJ in the CI run of commit
       277f64a (README); the hold decks needed a smaller step (item 43). The estimates now come
       from the floorplan with their spacing (E3, item 61)
   * - P6
     - The wordline is unstrapped poly (about 4.7 kOhm over 87.8 um) and no netlist carries its
       resistance; the far column's wordline lags the near one by 60 to 70 ps at 0.7 V
     - medium
     - Strap the wordline in metal, poly only to the gates
     - drc, lvs and pex of the array; the macro benches
     - open: comes with the next layout work
   * - P7
     - No edge dummies: the 32 cells of the edge columns face empty field on one side
       (extracted q/qb asymmetry 6.1 % there against 7.5 % inside)
     - medium
     - Dummy columns (and rows where the tiling needs them), shorted or kept in the schematic
     - drc and lvs of the array
     - open: comes with the next layout work
   * - P8
     - The storage nodes' wiring is not matched (q on Metal1, qb through Metal2: 1,395 against
       1,500 aF in an interior cell)
     - medium
     - Match q and qb, or show the asymmetry's effect on a dynamic read and write at low voltage
     - column or macro bench on the extracted array
     - open: comes with the next layout work
   * - P9
     - Three quarters of the bitline capacitance (5.96 of 8.10 fF) is the vss shield 0.24 um away
     - low
     - Choose the bitline spacing for energy, speed and coupling, and record the choice
     - extracted bitline capacitance, ``read_energy_nom``
     - closed: the bitline runs 0.60 um from the vss line on a Metal1 jog, 5.58 fF against 8.10
       (extracted; drc and lvs clean), -60 fJ of precharge a read (item 64)
   * - P10
     - Diffusion steps 0.07 um from the gates of NF, PL and NL2's drain
     - low
     - Keep the steps 0.23 um from these gates, or record why not
     - drc; the margin rows unchanged
     - open: comes with the next layout work
   * - small
     - Wording and small slips: the pending list's header, the logic benches' 0.5-tick hold of CS,
       ``column_lv``'s claim that every read flips Q, ``make pattern``'s time, a redefined
       ``sg13g2_inv_1`` in every macro run, an undated hold-cycle run, energy measures without a
       sentinel, the logic's energy share in ``rtl/mystram_ctrl.sv``, the duty-limit deck at the
       default reltol
     - low
     - Logic benches hold 0.6 tick (the default-reltol stop was the start gate reopening while
       CS fell, notes/failures.md item 44); comments, Makefile and notes corrected; ``e_vdda`` and
       ``q_pins`` start from a sentinel; the redefinition comes from the sign-off command's cell
       list, not from the project
     - rows ``ctrl_duty_lo_*`` and ``ctrl_duty_hi_*`` (ss_cold); pytest
     - closed, except the logic's start-gate margin and the redefinition (``signoff/pending``)
   * - Q1
     - Write data is lost at the stated input hold and 35 % duty: with CS, WE, A and D changing
       0.6 tick after the sampling edge (ss_cold, routed logic) ``write_ok`` is 0, and a copy of
       ``wiring_nom`` at 35 % duty reads 40 of 64 bits. ``clk_idle`` rises 1.39 ns after the edge,
       after CLK has fallen at 0.875 ns, so the load latches reopen, and their enable closes
       through the flow's five-buffer tree on ``ldw_en``. No bench applied the stated hold
     - high
     - Capture that does not race CLK's fall (edge-triggered, or an idle signal held from the edge
       through one gate); no clock tree between a latch enable and its latches; hold 0.2 tick
     - set-up and hold decks of the routed logic ``ctrl_timing_nom`` and ``ctrl_timing_lv``:
       every sampled input valid exactly from 0.4 tick before to 0.2 tick after its edge, 35 and
       65 % duty in one deck, rows ``ctrl_timing_nom_*`` and ``ctrl_timing_lv_*`` at ss_cold and
       ff_hot
     - closed: on the logic of commit ac9eef0 the decks failed at ss_cold (nominal 22 strobe
       errors, 44 glitches, 60 wrong values; low voltage 80 wrong values; item 53). The logic now
       holds the start gate and the load latches shut from the tick-0 edge through the gate's own
       output, closes the latches from CLK through ``sg13g2_nor3_2`` enables and splits
       ``ldw_en`` by hand (items 55 to 57 and 62); every ``ctrl_timing_*`` row is met at ss_cold
       and ff_hot, with two writes back to back before each read (README, CI run)
   * - Q2
     - The model's sigma is untested: a variance in place of the sigma in ``Curve.from_lobes``,
       one sigma stepped in ``steps()`` while the code still halves it, and the NMOS ``factuo``
       figure doubled in ``model/kit.py`` each passed every case and every model row (the
       variance gives a lobe sigma of 0.16 mV instead of 12.8, ``model_read_snm_0v665`` 159.6 mV)
     - medium
     - Known-answer cases for the fitted sigma, for ``steps()``, for the chain from the PDK's
       mismatch to a lobe sigma and for the PDK's typed-in figures; the model's mean - 3 sigma
       held against the transistors' 40 seeds at each corner
     - pytest ``tests/test_model.py``: the three mutants fail 5, 2 and 3 cases (notes/failures.md
       item 67); rows ``model_read_snm_3s_*`` and ``read_snm_0v665_*`` with goals
       ``model_read_snm_3s_error_pct_*`` (at most 10 %), every corner at its own temperature
     - closed: 2.9 to 4.0 % at the five corners (``signoff sim`` of ``model`` and of
       ``read_snm`` with 40 seeds, 2026-12-25, ``doc/model.md``)
   * - Q3
     - The model drops the supplies where the cell fails, without limit: a half stuck at
       mid-rail at 0.6 and 0.8 V gives 386 mV and P_fail 1e-99 with two supplies dropped; the
       ``nf_gate`` rerun at fs_hot dropped ten supplies
     - high
     - A supply with no butterfly or no clean write is a failed supply with margin 0 and P_fail
       1; fits stop at it; a printed supply that no fit reaches scores 0 and P_fail 1; input that
       is no triangle, outputs off the rails, inverted curves or swapped q and qb fail the run
     - pytest with a half stuck at mid-rail, a butterfly with a third stable point, swapped and
       inverted curves; row ``model_supplies_dropped`` (at most 0, every corner); fault
       ``nf_gate`` on ``model_read_snm_0v665``
     - closed: ``supplies_dropped`` 0 at every corner on the clean cell; ``nf_gate`` gives
       38.14 mV at ff_hot and 32.63 mV at fs_hot, with figures (``signoff sim`` on a patched
       copy, 2026-12-25; notes/failures.md items 68 to 70)
   * - Q4
     - The set-up evidence rests on a netlist that no longer exists: ``ctrl_setup`` on the
       routed netlist stops with "no such vector as v(xctrl.ld_q4)"; the README's set-up
       figures, the flow's timing exceptions and failure note 39 rest on the Yosys netlist
     - medium
     - Probe only ports or names that survive the flow; rerun on the routed netlist; set-up and
       hold rows
     - the rows of Q1 (``ctrl_setup`` removed with the duty decks)
     - closed: as Q1; the decks probe only ports
   * - Q5
     - The pending tool row ``signoff_sim_corners`` is not true: ``signoff sim
       signoff/mystram.toml column_lv --corner tt,ss_cold --samples 0`` runs both corners
       (``bits_ok`` 4 each, 8 s)
     - low
     - Remove the row from ``signoff/pending``
     - the command above
     - closed: removed (commit cc71a61)
   * - E1
     - The levers named in the fourth phase's plan do not reach the 2 pJ limit: 2,604 fJ less
       every lever at its best is about 2,052 fJ; the clock's floor is about 225 fJ and the
       logic's about 1,217 fJ
     - high
     - The budget lists each lever in its group; three attempts, each measured by group; the row
       stays unmet with its best figure if they do not reach it
     - bench ``energy_nom`` (each block group on its own supply source, rows ``energy_nom_bits``
       and ``energy_nom_read`` at tt); the attempts in notes/failures.md
     - open: ``energy_nom`` gives 2,625 fJ at tt before the attempts (item 52); the logic and
       clock 2,622 to 2,868 fJ (item 60), the array side 2,517 fJ (item 64), all together with
       the wire estimates 2,798 fJ (item 54); ``read_energy_nom`` stays pending with its attempts
   * - E2
     - The start-gate repair alone leaves the latches open after CLK falls: ``busy`` takes
       0.94 to 0.99 ns at the slow corner against CLK's fall at 0.875 ns at 35 % duty, and the
       flow times its gating checks at 50 % duty
     - high
     - Capture independent of that race; set-up and hold rows at both supplies and both duty
       limits for every sampled input; the flow times 35 % duty and a 0.2-tick minimum input
       delay
     - the capture change in ``rtl/mystram_ctrl.sv``; the flow's clock at 35 % duty and its
       0.2-tick minimum input delay (``flow/constraint.sdc``), rows ``flow_*``; the rows of Q1
     - closed: the capture as in Q1; the flow times a 35 % CLK waveform with input delays of
       0.2 to 0.6 tick, and its clock-gating checks have rows (``flow_gating_*``)
   * - E3
     - The wire estimates use an isolated line (92 aF/um); with a neighbour 0.24 um away the
       drawn bitline shows about 190 aF/um, so an 88 um strobe in a dense channel carries 25 to
       42 fF, not 8.1
     - medium
     - Each estimate states its spacing; the strobes get wide spacing or their real figure
     - the wire estimates with their spacing in ``spice/mystram.spice``; ``energy_nom``
     - closed: ``pre_n``, ``sae`` and ``wen`` 15.0 fF each at 1 um spacing (171 aF/um over
       88 um), ``wd[i]`` 0.52 to 16.17 fF as a bus at 0.24 um (190 aF/um), ``clki`` and ``wlen``
       1.8 fF isolated, ``ra`` 3.8 fF as a bus (item 61)
   * - E4
     - The simulation budget has no room on the slowest host: about 16 CPU-minutes are left,
       and 20 set-up and hold runs of the logic would take 30 to 70
     - medium
     - The new decks replace the duty decks, both duty limits in one deck a corner and supply;
       no CPU added elsewhere
     - CI's count of whole-macro runs (17 before this phase) and of logic-only decks
       (``ctrl_timing_nom`` and ``ctrl_timing_lv`` at ss_cold and ff_hot, in place of the two
       duty decks)
     - closed: the CI run holds 17 whole-macro runs, as before (ten pattern, two skewed, three
       hold, wiring, standby), and the short ``energy_nom``; four logic-only decks replace the
       two duty decks (README, "Cost of the sign-off")
   * - small (Q)
     - ``flow_setup_*`` read 0.000 ns through latch time borrowing, and the real margin (a
       0.164 ns clock-gating check at the slow corner) has no row; the supply plot puts five
       corners on one axis; the datasheet gives no CLK-to-Q, RSTN release or input slew, and says
       VDD goes off before VDDA falls while the hold decks ramp both together; the README's CPU
       figures come from slower hosts; ``doc/model.md`` says 0.56 % where the run gives 0.55 %;
       the Makefile and ``layout/plot_layout.py`` fall back to one machine's kit path
     - low
     - The supply plot becomes a sweep of ``energy_nom`` against supply at tt (``make sweep``,
       outside CI); the datasheet gains CLK-to-Q at both modes, the RSTN release, the benches'
       input drive and the hold entry as the decks run it; 0.55 %; an unset ``PDK_ROOT`` is an
       error; the flow's rows and the README's figures go with the logic's repair and the final
       CI run
     - pytest ``tests/test_plots.py`` (the sweep's data reading); ``make sweep``; the datasheet
     - closed: rows ``flow_gating_*`` on the clock-gating slack at both corners; the README's
       CPU figures from the final CI run and the host that measured 312 CPU-minutes
   * - small (E)
     - Without a clock tree ``ldw_en`` drives 16 latches, over the fanout limit of 8; the clock
       wire within the corner is up to 1.8 fF, not 1; MODE, SDN and SDL reach the latches through
       the code select and need set-up and hold rows too
     - low
     - Split the enable by hand; take the clock wire's real figure; MODE, SDN and SDL in the
       set-up and hold decks
     - ``flow_violations``; ``energy_nom``; rows ``ctrl_timing_*``
     - closed: MODE, SDN and SDL are in the set-up and hold decks (commit cc71a61); ``ldw_en`` in
       two gates of eight latches; ``clki`` 1.8 fF
