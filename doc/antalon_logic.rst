antalon_logic
=============

Design
------

The logic is three SystemVerilog files: the sequencer (``rtl/antalon_seq.sv``), a 12-bit counter
(``rtl/antalon_counter.sv``) and the top (``rtl/antalon_logic.sv``), which holds the
synchronisers. Every register runs on the 4 MHz clock and is reset asynchronously by the output of
a two-flop reset synchroniser, so RST_N asserts at once and releases on the second rising edge.

START passes two flops and an edge detector. The three flops reset high, so a START held high
through a reset is not a rising edge: START must be seen low after the release before a rising
edge counts. The first sample is taken on the third rising clock edge after RST_N rises, so a
START that rises earlier than that is ignored until it falls and rises again. A rising edge begins
a conversion only when none is running, and RANGE is sampled on that clock edge and held in
``range_held``. That edge falls two to three periods after START rises, so RANGE must be valid when
START rises and held for four clock periods. CANCEL passes a two-flop synchroniser, and TRIP one
whose first flop samples on the falling edge (below).

SHIELD_ON enables the shield buffer and closes the floor capacitor's switch. It follows the
synchronised CANCEL while no conversion runs, so the buffer stays on between conversions while
CANCEL is high, and it is cleared by reset. On the clock edge that begins a conversion it takes
the synchronised CANCEL, which is valid by then because CANCEL passes as many flops as START, and
it holds that value until the conversion has ended. A change of CANCEL during a conversion
therefore cannot move the buffer or the floor in mid-charge. CANCEL is timed like RANGE: it must be
valid when START rises and held for four clock periods.

A conversion gets the high range's 192-cycle precharge on either range when the mode has changed
since the last conversion began, so that SHIELD can slew from VSS to VCM into its load before
auto-zero. ``mode_moved`` is set whenever SHIELD_ON changes between conversions (CANCEL turned on,
turned off, or off and on again, and CANCEL high after a reset) and cleared as a conversion begins.
A CANCEL that differs from SHIELD_ON on the beginning edge itself also gives the long precharge.
Auto-zero keeps its range's length. Reset clears SHIELD_ON and ``mode_moved`` together, so the
first conversion after a reset with CANCEL low is a normal one.

One counter times every phase. A phase of N cycles loads 4096 - N and ends when the counter reaches
4095, so a single all-ones decode serves precharge, auto-zero and the end of the charge. COUNT is
the counter itself, and it shows the phase count while a conversion runs. It is valid while DONE is
high and holds until the next START.

The phase flops drive PRE, FB and FBL directly, so these outputs cannot glitch. The charge controls
come from two falling-edge flops. ``drive`` rises half a period after FB falls and gives REF, CHG,
CMP and, on the high range, CHGH. ``armed`` follows one period later and gives ARM. DONE gates
both flops, so the charge ends on the rising edge that stops the counter. Both flops have already
fallen half a period before the earliest START that could clear DONE, so the gating cannot glitch.

SystemVerilog reserves ``ref``, so the RTL port is ``ref_high``. The cosimulation wrapper and the
generated cell netlist map it back to the pin REF.

Phases
------

.. list-table::
   :header-rows: 1

   * - Phase
     - Low range
     - High range
     - Outputs asserted
     - Counter
   * - Precharge
     - 16 cycles, 192 after a change of mode
     - 192 cycles
     - PRE
     - loads 4080 or 3904
   * - Gap
     - 1 cycle
     - 1 cycle
     - none
     - loads 4032 or 3584
   * - Auto-zero
     - 64 cycles
     - 512 cycles
     - FB, and FBL on the high range until the last cycle
     - counts to 4095, then loads 4095
   * - Gap
     - 1/2 cycle
     - 1/2 cycle
     - none
     - holds
   * - Charge
     - up to 4097 cycles
     - up to 4097 cycles
     - REF, CHG, CMP, CHGH on the high range, and ARM one period later
     - counts from 4095 through 0
   * - Done
     - until START
     - until START
     - DONE, and OVF if no valid trip came
     - holds COUNT

The charge starts on the falling clock edge in the middle of the second gap. The counter counts
rising edges and reads 4095 after the first one, so it holds k - 2 after the k-th rising edge.
The first flop of the TRIP synchroniser samples the latch on the falling edges, which lie a whole
number of periods after the charge start, and the second flop passes it on at the next rising
edge. The counter stops on the rising edge after that without counting it. A trip between k - 1
and k periods after the charge start is first seen on the k-th falling edge, so COUNT is k - 1,
the number of whole periods before the trip (10.3 and 10.7 periods both give 10), and DONE rises
COUNT + 2.5 periods after the charge start. The count therefore lies between one period before the
latch's crossing and the crossing itself. The comparator decides 0.2 to 0.6 period after SENSE
crosses at the sensors of conv_low and conv_high, so there the count also lies within a period of
SENSE's own crossing. At slower ramps the delay grows past a period and the count lies later than
SENSE's crossing by up to the delay. The first flop has half a period to settle before the second samples
it.

A trip seen before the counter passes 1 was already present when the latch was armed (first flop
set on the second falling edge after the charge start, or earlier). That ends the conversion with
COUNT = 4095 and OVF. This window also rejects a genuine trip under 2 periods, which no sensor with
the 5 pF pin parasitic reaches on either range (the high-range empty pin trips after about 3
periods). A conversion that reaches 4095 with no trip also ends with OVF and COUNT = 4095, and a
trip past 4095 periods gives the same.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Note
   * - clk
     - input
     - 4 MHz, through one clock buffer in the synthesised netlist
   * - rst_n
     - input
     - asynchronous assert, release on the second rising edge
   * - start
     - input
     - level from another clock domain, rising edge starts a conversion, once START has been seen
       low after a reset
   * - range
     - input
     - 0 low, 1 high, sampled about three periods after START rises
   * - cancel
     - input
     - 0 normal, 1 parasitic-cancel mode, through a two-flop synchroniser, valid at START and held
       for four periods
   * - trip
     - input
     - latch output of antalon_comp_out, asynchronous
   * - pre, fb, fbl, ref, chg, chgh, cmp, arm
     - output
     - switch and current controls, active high, each to a local inverter of its block
   * - shield_on
     - output
     - shield buffer enable and floor switch, active high, held through a conversion
   * - count[11:0], done, ovf
     - output
     - result, held until the next START

Cosimulation and synthesis
--------------------------

``rtl/antalon_logic_cosim.sv`` gathers the pins into one 6-bit input vector and one 23-bit output
vector, and ``spice/antalon_logic_cosim.spice`` wraps it for d_cosim under Icarus (``ivlng``). The
input bridges switch at VDD/2 with 0.2 ns delay and the output bridges drive 0 to VDD with 2 ns
edges. COUNT, DONE and OVF leave from the bridges. The nine analog controls (PRE, FB, FBL, REF,
CHG, CHGH, CMP, ARM and SHIELD_ON) each pass a ``sky130_fd_sc_hd__buf_2`` at transistor level on the
macro's own VDD and VSS, the buffer that the flow places on every output port. The bridges' output
level is a parameter, so without these buffers the switch gates would not see supply ripple. The
wrapper's subcircuit therefore takes ``vdd`` and ``vss`` as its last two pins. Note that ivlng takes
the bits of a vector MSB first, so the node lists in the instance are written from the top bit down.

The buffer's netlist is not kept in the project. ``syn/spice_netlist.py cells`` copies it from the
kit's ``sky130_fd_sc_hd.spice`` into ``build/antalon_logic_drivers.spice`` (``make drivers``, part of
``make all``), with junction areas estimated as for the logic's own cells.

We ran conv_low at tt and the ripple bench at tt and phase 0 once with the bridges driving the
controls and once with the buffers (``signoff sim signoff/antalon.toml conv_low --corner tt`` and
``ripple --corner tt --at ripple_phase=0``, the drawn cells extracted and antalon_comp_out as its
schematic, the logic of the CANCEL and START changes in both).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bridges
     - Buffers
   * - conv_low counts (empty pin, 10 pF, 22 pF)
     - 26, 74, 132
     - 26, 74, 132
   * - conv_low count error against the latch
     - 0.4154 periods
     - 0.4197 periods
   * - ratio_error_low
     - 0.0588%
     - 0.0525%
   * - conv_low stored offset
     - -0.012 to -0.031 mV
     - -0.043 to -0.046 mV
   * - conv_low comparator delay at 22 pF
     - 148.8 ns
     - 148.3 ns
   * - ripple_shift at phase 0
     - 0.1289%
     - 0.1265%
   * - comparator delay of the rippled conversion
     - 91.8 ns
     - 99.8 ns

The stored offset moved by 0.01 mV to 0.03 mV. The switch gates now see the buffer's edges
instead of the bridges' 2 ns ramps, and we did not trace the move further. Every row stayed met.

``syn/antalon_logic.tcl`` synthesises the RTL with Yosys (read_slang) onto sky130_fd_sc_hd at the
tt liberty, without the low-power-flow and probe cells, and places one ``clkbuf_4`` on CLK.
``syn/spice_netlist.py`` turns the Yosys netlist into ``antalon_logic_cells``, a SPICE netlist of
the kit's cells as they lie in the PDK. It names every flop after the net on its Q, ties constant
inputs to a rail (the kit's tie cell uses a resistor that its ngspice models lack), and adds an
estimated wire load to every net (2 fF and 1 fF a sink). ``make -f mk/logic.mk cosim drivers
synth`` builds all three into ``build/``.

Place and route
---------------

``flow/run.sh`` runs the kit's stock OpenROAD-flow-scripts (``$FLOW_HOME``, left untouched) on
``antalon_logic`` for sky130hd, with ``flow/config.mk`` and ``flow/constraint.sdc``. Logs, results
and reports go under the folder given as its argument (``build/flow`` from ``make flow``), which is
emptied first, since the flow's make targets would otherwise skip stages whose results are present.
The script sets TMPDIR to ``/tmp`` for ABC and runs two threads. It needs nothing from HOME.

The flow reads the three SystemVerilog files with its slang front end (``SYNTH_HDL_FRONTEND =
slang``), which calls the read_slang built into this Yosys. Its own synthesis gives 143 cells
(1,627 um2) at the tt liberty, where ``syn/antalon_logic.tcl`` gives 139 with its own mapping.

We use a fixed floorplan:

- Die 60 um by 60 um, core 50 um by 50 um (2,432 um2 once snapped to the rows).
- After routing the core holds 207 cells, of which 30 are tap cells, 8 clock tree cells, one tie
  cell and 31 repair buffers (28 at the ports, one for hold), at 77% utilisation.
- The tie cell (``conb_1``) is placed with one site of padding on each side before every
  legalisation (``flow/tie_padding.tcl``), because it breaks the kit's npc.2 rule beside some
  cells. The GDS was not run through a DRC deck here.
- Port buffers are ``buf_2``. Left to itself, the flow's ``buffer_ports`` picks the smallest
  buffer, which in this library is the delay cell ``clkdlybuf4s15_1``.

Repair and reporting use both kit corners in one session (``CORNERS = slow fast``), with
``sky130_fd_sc_hd__ss_100C_1v60.lib`` as slow and ``sky130_fd_sc_hd__ff_n40C_1v95.lib`` as fast,
so that hold is repaired at the fast corner, and a hold margin of 0.1 ns.

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
     - Reason
   * - CLK
     - 250 ns, setup uncertainty 0.25 ns, hold uncertainty 0.05 ns
     - jitter does not move a hold check, which compares one edge with itself
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
     - the specification's margin for on-chip variation
   * - Input drive
     - ``buf_2`` on every input, CLK included
     - a 2 ns input edge exceeds the fast library's 1.5 ns transition limit
   * - RANGE
     - input delay 50 ns max, 2 ns min
     - valid at START's rise and held for four periods, sampled two to three periods after START,
       so timing it as a synchronous input is the tighter case
   * - START, CANCEL, TRIP, RST_N
     - false paths from the ports
     - START, CANCEL and TRIP reach only the first flop of their two-flop synchronisers, RST_N only
       the asynchronous resets of the reset synchroniser. CANCEL, like RANGE, is valid at START and
       held for four periods
   * - Outputs
     - output delay 50 ns max, 0 ns min, 20 fF load
     - each output drives the local inverter of an analog block, SHIELD_ON included
   * - PRE, FB, FBL
     - output delay 135 ns max
     - these rising-edge outputs must open their switches before REF, CHG and CMP move on the
       falling edge half a period later, so they get 115 ns of the period

The reset synchroniser's output is timed as data into the asynchronous resets of every other flop
(recovery and removal). The falling-edge flops ``drive`` and ``armed`` have half a period from the
rising-edge phase flops and to the output delay, and the worst setup path is one of them. We do not tie the port delays to the built
clock tree (0.6 ns latency at the slow corner), because against a 50 ns budget that latency does
not matter.

In an OpenSTA session of our own on the routed design (made before the PRE, FB and FBL output
delay was added, and before CANCEL), ``check_setup`` listed only the D pins of the START and TRIP
synchronisers' first flops as unconstrained endpoints, as intended. Removing
the derate in the same session moved the worst setup slack at the slow corner from 72.33 ns to
72.44 ns, so the flow's figures include it.

Figures
~~~~~~~

The command bench ``flow`` (``python/antalon/flow.py``) runs the script into ``orfs`` under its
own ``$SIGNOFF_DIR`` (``build/flow`` when run by hand) and reads three figures. Route violations
come from the detailed router's metrics, which must agree with the entries of its DRC report
(``5_route_drc.rpt``). Slack comes from ``6_finish_corners.rpt``, which ``flow/corners.tcl``
writes in the flow's final report step with the routed design's OpenRCX parasitics loaded. It
holds the worst path of every group at each corner. The worst over both corners must agree with
the flow's own ``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` within 0.01 ns.
The bench fails, printing no figure, if the flow fails or times out (900 s), a tool is missing,
or a report, a section or a line can't be read.

To see the readers on a report with violations, we ran ``flow/run.sh`` once with
``DETAILED_ROUTE_END_ITERATION=0`` in the environment, so that the router stopped after its first
pass. The readers then gave 18 route violations, as many as the router's metric, with setup and
hold slack of 72.31 ns and 0.16 ns.

The figures below come from ``signoff sim signoff/antalon.toml flow`` on the RTL with CANCEL, the
START fix and the falling-edge TRIP flop, on the flow's routed layout with its own extraction (not
the drawn core). A ``make flow`` of the same RTL gave the same figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Slow
     - Fast
     - Worst path
   * - Setup slack
     - 72.30 ns
     - 73.90 ns
     - ``drive`` (falling edge) to CHGH
   * - Hold slack
     - 0.63 ns
     - 0.16 ns
     - to ``start_sync`` (slow), ``reset_meta`` to ``reset_n`` (fast)
   * - Recovery slack
     - 123.86 ns
     - 124.43 ns
     - ``reset_n`` to ``armed`` (falling edge)
   * - Removal slack
     - 0.34 ns
     - 0.12 ns
     - ``reset_n`` to ``shield_on`` (slow), to ``ovf`` (fast)

The bench's hold figure is the worst of hold and removal, 0.12 ns. Detailed routing ended with 0
violations, the global router found no antenna violation, and the final report shows no slew,
capacitance or fanout violation. The flow took 90 s on two threads under ``signoff sim`` and 89 s in ``make flow``.

Results
-------

All figures are from runs made here at tt, apart from the slack, which the flow gives at the kit's
slow and fast corners on its routed layout. The logic power comes from the synthesised netlist at
transistor level (schematic, the kit's cells with estimated wire loads), and everything else from
the RTL.

.. list-table::
   :header-rows: 1

   * - Budget (Antalon architecture, Blocks and Error budget)
     - Limit
     - Measured
     - Run
   * - Cells
     - at most 150
     - 139 (35 flops, three of them set flops), 1,511 um2
     - ``make -f mk/logic.mk synth``, tt liberty
   * - Phase table and count
     - as in the table above
     - every phase length, edge and count as expected
     - directed bench, RTL and synthesised netlist, and the cosimulation test
   * - Logic supply current
     - 3 uA
     - 2.73 uA over a 220 pF high-range conversion (4.92 uW at 1.8 V)
     - power bench at tt (``signoff sim signoff/antalon.toml power --corner tt``), scaled from the windows below
   * - Slack at 4 MHz, slow and fast corners
     - positive
     - 72.30 ns setup, 0.12 ns hold, 0 route violations (flow's routed layout, extracted)
     - ``signoff sim signoff/antalon.toml flow --corner tt``
   * - logic_bench: failures of the self-checking bench
     - 0
     - 0 (30 sensors and 27 further conversions), trip table from the model's nominal parameters
     - ``signoff sim signoff/antalon.toml logic --corner tt``, RTL in Icarus
   * - logic_reset: unknown output samples
     - 0
     - 0 of 2,565 samples
     - the same run

The directed Icarus bench (``tests/logic/antalon_logic_tb.sv``, run by ``tests/test_logic.py``)
checks the reset, eleven conversions (trips at 10.3, 10.7, 11.1, 129.8, 135.2 and 2.2 periods,
trips at 1.2 and 1.8 periods and one present at arming, no trip, and a START that toggles during a
conversion) and an asynchronous reset in mid-conversion. It reports 0 failures on the RTL and on the synthesised
netlist with the kit's Verilog cell models (functional, 0.1 ns unit delay).

Count against the latch and against SENSE
-----------------------------------------

Each conversion's COUNT less its crossing time in periods, against the latch (the rows function,
function_tt and count_error_high) and against SENSE's own crossing (count_error_sense and
count_error_sense_high), signed, from ``signoff sim signoff/antalon.toml conv_low`` and ``conv_high``
at each corner with the count quantised on the falling edges (drawn cells extracted,
antalon_comp_out as its schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - Conversion
     - tt (latch / SENSE)
     - ss_cold
     - ff_hot
   * - conv_low
     - empty pin, low
     - -0.131 / +0.187
     - -0.193 / +0.127
     - -0.092 / +0.240
   * - conv_low
     - 10 pF, low
     - -0.087 / +0.379
     - -0.243 / +0.233
     - -0.978 / -0.489
   * - conv_low
     - 22 pF, low
     - -0.580 / +0.013
     - -0.857 / -0.241
     - -0.382 / +0.236
   * - conv_high
     - empty pin, low
     - -0.158 / +0.189
     - -0.193 / +0.127
     - -0.092 / +0.240
   * - conv_high
     - 22 pF, low
     - -0.587 / +0.013
     - -0.857 / -0.241
     - -0.342 / +0.240
   * - conv_high
     - empty pin, high
     - -0.432 / -0.228
     - -0.427 / -0.215
     - -0.402 / -0.243
   * - conv_high
     - 100 pF, high
     - -0.269 / +0.193
     - -0.376 / +0.096
     - -0.182 / +0.291
   * - conv_high
     - 220 pF, high
     - -0.104 / +0.492
     - -0.374 / +0.256
     - -0.916 / -0.291

Before the change, with the count rounded to the nearest period, conv_low at tt read 0.420 periods
at worst against the latch and 1.013 periods against SENSE (22 pF). Now every error against SENSE
lies within 0.49 period at the three corners, and every error against the latch lies between -1 and
0 period by construction. That puts the latch rows close to their limit wherever a crossing falls
just before a falling edge: 0.978 periods at 10 pF on the low range at ff_hot and 0.916 periods at
220 pF on the high range at ff_hot. A trip that reaches the flop just after the edge counts one more
and reads close to zero instead, so the error against the latch passes one period only by the
clock's delay to the flop less the latch output's, a fraction of a nanosecond in the cosimulation.

Logic bench
-----------

The logic bench (``python/antalon/logic_bench.py``, the command bench ``logic``) runs two Icarus
testbenches on the RTL. ``tb/logic/antalon_front_end.sv`` stands in for the analog front end in
both. It sets its latch a given time after CHG rises, chosen by CHGH from one time on each range,
and the latch is cleared whenever ARM is low, as in antalon_comp_out. A conversion run on the
wrong range therefore trips at the wrong time as well as showing the wrong phases.

The self-checking bench (``tb/logic/antalon_logic_bench.sv``) reads its sensors from a trip table
given by ``+table=FILE``. ``python/antalon/trip_table.py`` writes the table from the converter's
model at its nominal parameters, with one line a sensor:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - range
     - low or high
   * - capacitance_pf
     - sensor, without the 5 pF pin
   * - trip_ns
     - ``crossing_time`` of the model, from the charge start to the latch output
   * - count, ovf
     - ``count_of`` of the model, the expected COUNT and OVF
   * - neighbour
     - the other count accepted where the trip lies within 0.05 period of a whole period, because
       the synchroniser's first flop decides on the falling edge there, and otherwise the count
       again

The sensors are 0 (the empty pin), 10, 22, 47, 100, 150, 220 and 250 pF on the low range, with
470 pF, 820 pF and 1 nF past its span, and 95 pF, 100 pF, 220 pF, 470 pF, 1 nF, 2.2 nF, 3.3 nF and
3.995 nF on the high range, with 6.8 nF and 10 nF past its span. Nine more place the trip at
the edges of the count: the high-range empty pin (3 periods, the earliest trip that a sensor with
the 5 pF pin can give), trips 0.06 period either side of 100 and 1000 periods, and trips 0.06
to 0.07 period either side of 4095 periods (COUNT 4094, then OVF) on each range. The model's
nominal crossing times put several sensors on a whole period (10 pF at 72 periods), where the
neighbour admits either count. Trips between arming and the third period can't come from a
sensor, so the directed testbench covers them (1.2, 1.8 and 2.2 periods). Every sensor of the table is converted, followed by these cases:

- a latch already set when it is armed, on each range (COUNT 4095, OVF, DONE 3.5 periods after
  the charge start);
- no trip, on each range (COUNT 4095, OVF, DONE 4097.5 periods after the charge start);
- START falling and rising again in precharge, auto-zero and charge, and held high past DONE,
  at 22 pF low and 220 pF high (ignored);
- RANGE changed 4 periods after START, about one period after it is sampled, at 220 pF in each
  direction (the conversion keeps the sampled range);
- RST_N asserted in precharge, in high-range auto-zero with FBL closed, in a high-range charge
  after arming, and with DONE and OVF set, each followed by a whole conversion;
- START raised while RST_N is low and held high for 20 periods after the release (no
  conversion), then lowered, and a 22 pF low-range conversion on the next rising edge;
- CANCEL raised between conversions, then conversions at 22 pF low (192-cycle precharge), 22 pF
  low and 220 pF high with CANCEL held (16 and 192 cycles);
- CANCEL lowered 4 periods after START at 10 pF low (SHIELD_ON held high to DONE), then 22 pF low
  twice (192, then 16 cycles);
- a CANCEL pulse inside a conversion (SHIELD_ON held low), and the next conversion (16 cycles);
- CANCEL raised 2 ns before START (192 cycles, SHIELD_ON rising with PRE), then CANCEL held
  (16 cycles);
- CANCEL turned off and on again between two conversions (192 cycles);
- RST_N asserted with CANCEL high between conversions (SHIELD_ON low 1 ps after, high again within
  five edges of the release), then 22 pF low twice (192, then 16 cycles), and CANCEL lowered 2 ns
  before START (192 cycles).

For every conversion the bench checks that the precharge starts on the third rising edge after
START and lasts 16 or 192 cycles, that FB closes one cycle after PRE opens and stays 64 or 512
cycles, that FBL closes with FB and opens one cycle before it on the high range and stays open on
the low range, that SHIELD_ON holds the CANCEL level seen at START from the precharge to DONE and
follows CANCEL once DONE is high, that CHG rises half a period after FB opens on a falling clock edge, and that ARM
follows one period later. DONE must rise on a rising edge, count + 2.5 periods after the charge
start, with CHG and ARM opening on the same edge. COUNT must equal the table's count or its
neighbour, and OVF its flag, and both must hold with DONE for 20 periods. At every output change
REF and CMP must follow CHG, CHGH must be CHG on the high range only, no two phases may overlap and
no switch may be closed while DONE is high, and SHIELD_ON must not move while a switch is closed.
A reset must open every switch and clear SHIELD_ON, COUNT, DONE and OVF 1 ps after RST_N falls, and nothing may move during the reset or in the six periods after
its release.

Every failed expectation adds one to the failure count, which the bench prints as
``failures = N``. A conversion with no DONE within its phase lengths plus 4107 periods counts as a
failure and the bench resets the logic and goes on. A limit on the whole run in simulated time
prints ``time-out`` and counts one more failure.

The reset test (``tb/logic/antalon_logic_reset.sv``) leaves RST_N unknown and asserts it before
the first rising clock edge, so that every flop is still X when the reset comes (all 23 output
bits must be unknown just before it). CANCEL is high throughout, so SHIELD_ON rises after the
release and the first conversion takes the long precharge. From 1 ps after the assertion it samples every output at
each clock edge and at each output change, through the release and the whole first conversion
(220 pF on the high range, trip at 135.2 periods), and counts every sample with an X or Z bit as
``unknown_outputs``.

The command compiles both with ``iverilog -g2012``, writes the trip table and the logs into the
run folder, and prints ``failures`` and ``unknown_outputs``. It exits with an error and prints no
figure when a tool is missing, a compile or run fails, a run passes 600 s of wall time or prints
``time-out``, the bench read another number of sensors than the table holds, or a figure is missing, garbled
or printed twice. ``make logic-bench`` runs it outside signoff into ``build/logic_bench``.

The model's nominal parameters give the ideal crossing time (C + 5 pF) 0.3 V / I, so the table
reads 129 at 22 pF on the low range (129.6 periods) and 134 or 135 at 220 pF on the high range
(135.0 periods). No case of the bench failed, so it lists no miss.

The planted fault ``fault_logic`` (``tests/faults/large_feedback_switch_release.patch``) releases
FBL on ``full`` instead of ``near_full``, so that the large sw_fb opens with the small one. On a
patched copy of the project the same command gave 22 failures, one for each of the 22 high-range
conversions that reached DONE ("FBL opens one cycle before FB"), and 0 unknown outputs.

The cosimulation test runs ``antalon_logic_cosim`` in ngspice with the kit's tt models (for the
control drivers), a PWL latch output and the bench's CLK, RST_N, START, RANGE and CANCEL sources.
It found precharge, gaps and auto-zero within 5 ns of their cycle counts, FBL opening one period
before FB, CHG rising 2.5 ns to 3.2 ns after the falling clock edge (10 ns largest step, 1 ns print
step), ARM one period later, and COUNT 10, 10, 11 and 30 for trips at 10.3, 10.7 and 11.1 periods
on the low range and 30.4 periods on the high range. CANCEL then rose between conversions:
SHIELD_ON rose once, before the next precharge, which lasted 192 cycles on the low range (COUNT 20
for a trip at 20.3 periods), and the conversion after it, with CANCEL held, took 16 cycles and gave
COUNT 4095 with OVF for a latch set as it is armed. A longer scratch run of the deck before these
changes also showed 4095 with OVF after 4097.5 periods with no trip.

The power bench holds one copy of the synthesised logic in each phase by ``.ic`` on the storage
nodes of every flop, runs 22 periods, and averages the supply current over 16 of them. The deck
reads COUNT and the flags (SHIELD_ON among them) back at both ends of the window and after a trip,
and the command fails on any copy that lost its state. With SIGNOFF_CANCEL = 1 (``--at cancel=1``)
the windows hold the CANCEL synchroniser and SHIELD_ON high, and the command sets ``.param cancel``
of both decks, which drives CANCEL high in the analog deck as well.

.. list-table::
   :header-rows: 1

   * - Window
     - Normal mode, current at tt
     - Cancel mode, current at tt
   * - Precharge
     - 2.73 uA
     - 2.78 uA
   * - Auto-zero
     - 2.73 uA
     - 2.74 uA
   * - Charge
     - 2.75 uA
     - 2.77 uA
   * - Done and idle
     - 2.20 uA
     - 2.18 uA

The normal-mode column comes from a power run at tt on the final logic of this change (47.64 uW in
all, 42.72 uW analog and 4.92 uW logic, drawn cells extracted). The cancel-mode column comes from a
run with ``--at cancel=1`` on the logic before the START fix and the falling-edge TRIP flop, so
its windows lack the three set flops, and its analog deck had no shield buffer yet. Both runs went
through a scratch configuration that ran the power command with at most two ngspice processes at
once instead of five. The logic power was 4.6 uW in the clean-clone CI run before CANCEL, 4.98 uW in
a normal-mode run with CANCEL alone, and 4.92 uW with all three changes.

Caveats
-------

- The kit's cell netlists carry no junction areas. The generator of the logic's transistor netlist
  now gives every device ad and as of 0.29 um times its width, and pd and ps of twice the width plus
  0.29 um, which raised the logic power at tt from 4.16 uW to 4.60 uW (schematic, power bench).
- In the clean-clone CI run, the power bench at tt gave 47.3 uW (analog 42.7 uW, logic 4.6 uW) for
  a 220 pF high-range conversion, on the extracted core with the logic part scaled. The five
  ngspice runs took 231 s side by side.
- The logic bench and the reset test run on the RTL alone. The synthesised netlist goes through
  the directed testbench only.
- The power windows ran at tt only. The logic's slack at the kit's slow and fast corners comes
  from the flow bench above.
