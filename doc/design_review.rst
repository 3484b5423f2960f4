Design review: cases of the second review of the plan
=====================================================

Two cases on the control logic, found by reading the plan and the specification. Each is answered by
a run or a part of this project; the review table in ``notes/review.md`` carries them as R2-1 and
R2-2.

R2-1: the macro benches simulate the synthesised netlist, not the routed one
-----------------------------------------------------------------------------

The macro benches simulate ``build/ctrl/mystram_ctrl.spice``, made from the Yosys netlist: no clock
tree, no hold buffers, no routed wires. At 0.665 V the kit has no Liberty, so the transistor run is
the only timing check of the logic there, and a hold race between the gated and the ungated clock
branches that only the routed netlist has would pass every row. The clock tree's energy is also
missing from the read energy.

Status: not built yet. The OpenROAD flow of the logic comes in a later phase; when it exists, the
macro benches take the logic's netlist from the flow's final netlist, with its clock and hold
buffers and the wire capacitances of its extraction. Until then the item stands in
``signoff/pending`` (``ctrl_netlist_from_flow``). The logic has no clock tree of its own: its gated
clocks are single kit cells (``rtl/mystram_ctrl.sv``), and the CLK input buffer of the top is
simulated and counted in the read energy.

R2-2: the control structure exceeds the read energy limit by the plan's own flop figures
-----------------------------------------------------------------------------------------

With a synchronous 3-bit counter clocked on every tick, a flop loading A, WE, MODE and the code,
and a CS flop on the free clock, the logic alone spends about 1.5 pJ of the 2 pJ read, before clock
gates and decode.

Status: held for the plan, and answered in the logic's structure: a 4-bit Johnson count whose bits
are each clocked only at the two ticks where they change (8 flop clockings an access, none while
idle), a kit clock gate that samples CS while idle only, the once-loaded registers as latches
shut by the tick-0 edge, and strobes decoded from the Johnson bits with one bit changing per tick.
The logic's own read energy is printed by ``benches/ctrl_check.sp`` (``e_ctrl_read_pj``) and the
whole read's by ``pattern_nom`` (``e_read_pj``, row ``read_energy_nom``).

Measured (schematic, 1.2 V, tt): the logic takes 1.41 pJ a read in ``ctrl_check``, of which the
Johnson sequencer with its clock gates and enables is 0.74 pJ (a kit flop toggle with its gate is
about 90 fJ); the whole read is 2.18 pJ in ``pattern_nom``. The case holds against this structure
too: the read stays in ``signoff/pending`` as the first of three attempts, with the next steps
named there.
