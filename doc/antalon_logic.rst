antalon_logic
=============

Design
------

The logic is three SystemVerilog files: the sequencer (``rtl/antalon_seq.sv``), a 12-bit counter
(``rtl/antalon_counter.sv``) and the top (``rtl/antalon_logic.sv``), which holds the
synchronisers. Every register runs on the 4 MHz clock and is reset asynchronously by the output of
a two-flop reset synchroniser, so RST_N asserts at once and releases on the second rising edge.

START passes two flops and an edge detector. A rising edge begins a conversion only when none is
running, and RANGE is sampled on that clock edge and held in ``range_held``. RANGE must therefore
be stable from START's rising edge until three clock periods later. TRIP passes a two-flop
synchroniser.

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
     - 16 cycles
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
rising edges and reads 4095 after the first one, so it holds k - 2 after the k-th edge. TRIP is
seen by the synchroniser's second flop two edges after its first flop, and the counter stops on the
next edge without counting it. COUNT is therefore one less than the number of the first rising edge
at which the first flop sees the latch set, which is the crossing time in periods rounded to the
nearest integer (10.3 periods gives 10, 10.7 gives 11).

A trip seen before the counter passes 1 was already present when the latch was armed (first flop
set at the second rising edge after the charge start, or earlier). That ends the conversion with
COUNT = 4095 and OVF. This window also rejects a genuine trip under 1.5 periods, which no sensor
with the 5 pF pin parasitic reaches on either range. A conversion that reaches 4095 with no trip
also ends with OVF and COUNT = 4095.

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
     - level from another clock domain, rising edge starts a conversion
   * - range
     - input
     - 0 low, 1 high, sampled about three periods after START rises
   * - trip
     - input
     - latch output of antalon_comp_out, asynchronous
   * - pre, fb, fbl, ref, chg, chgh, cmp, arm
     - output
     - switch and current controls, active high, each to a local inverter of its block
   * - count[11:0], done, ovf
     - output
     - result, held until the next START

Cosimulation and synthesis
--------------------------

``rtl/antalon_logic_cosim.sv`` gathers the pins into one 5-bit input vector and one 22-bit output
vector, and ``spice/antalon_logic_cosim.spice`` wraps it for d_cosim under Icarus (``ivlng``). The
input bridges switch at VDD/2 with 0.2 ns delay and the output bridges drive 0 to VDD with 2 ns
edges. Note that ivlng takes the bits of a vector MSB first, so the node lists in the instance are
written from the top bit down.

``syn/antalon_logic.tcl`` synthesises the RTL with Yosys (read_slang) onto sky130_fd_sc_hd at the
tt liberty, without the low-power-flow and probe cells, and places one ``clkbuf_4`` on CLK.
``syn/spice_netlist.py`` turns the Yosys netlist into ``antalon_logic_cells``, a SPICE netlist of
the kit's cells as they lie in the PDK. It names every flop after the net on its Q, ties constant
inputs to a rail (the kit's tie cell uses a resistor that its ngspice models lack), and adds an
estimated wire load to every net (2 fF and 1 fF a sink, 631 fF in all). ``make -f mk/logic.mk
cosim synth`` builds both into ``build/``.

Results
-------

All figures are from runs made here at tt. The logic power comes from the synthesised netlist at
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
     - 127 (31 flops), 1,390 um2
     - ``make -f mk/logic.mk synth``, tt liberty
   * - Phase table and count
     - as in the table above
     - every phase length, edge and count as expected
     - directed bench, RTL and synthesised netlist, and the cosimulation test
   * - Logic supply current
     - 3 uA
     - 2.32 uA over a 220 pF high-range conversion (4.17 uW at 1.8 V)
     - power bench at tt (``signoff sim signoff/antalon.toml power --corner tt``), scaled from the windows below
   * - Slack at 4 MHz, slow and fast corners
     - positive
     - not run here
     - the flow bench

The directed Icarus bench (``tests/logic/antalon_logic_tb.sv``, run by ``tests/test_logic.py``)
checks the reset, nine conversions (trips at 10.3, 10.7, 129.8, 135.2 and 1.6 periods, a trip at
1.2 periods and one present at arming, no trip, and a START that toggles during a conversion) and
an asynchronous reset in mid-conversion. It reports 0 failures on the RTL and on the synthesised
netlist with the kit's Verilog cell models (functional, 0.1 ns unit delay).

The cosimulation test runs ``antalon_logic_cosim`` in ngspice with a PWL latch output and the
bench's CLK, RST_N and START sources. It found precharge, gaps and auto-zero within 5 ns of their
cycle counts, FBL opening one period before FB, CHG rising 2.3 ns to 3.2 ns after the falling
clock edge (1 ns print step), ARM one period later, COUNT 10, 11 and 30 for trips at 10.3, 10.7
and 30.4 periods, and COUNT 4095 with OVF for a latch set as it is armed. A longer scratch run of
the same deck also showed 4095 with OVF after 4097.5 periods with no trip.

The power bench holds one copy of the synthesised logic in each phase by ``.ic`` on the storage
nodes of every flop, runs 22 periods, and averages the supply current over 16 of them. The deck
reads COUNT and the flags back at both ends of the window and after a trip, and the command fails
on any copy that lost its state.

.. list-table::
   :header-rows: 1

   * - Window
     - Current at tt
   * - Precharge
     - 2.33 uA
   * - Auto-zero
     - 2.32 uA
   * - Charge
     - 2.31 uA
   * - Done and idle
     - 1.77 uA

Without the wire estimates the same windows drew 1.93, 1.92, 1.94 and 1.54 uA. These window
currents were measured before the generator gave the cells junction areas. The four windows now
run as ngspice processes of their own beside the analog deck, so the bench takes as long as its
slowest run.

Caveats
-------

- The kit's cell netlists carry no junction areas. The generator of the logic's transistor netlist
  now gives every device ad and as of 0.29 um times its width, and pd and ps of twice the width plus
  0.29 um, which raised the logic power at tt from 4.16 uW to 4.60 uW (schematic, power bench).
- In the clean-clone CI run, the power bench at tt gave 47.3 uW (analog 42.7 uW, logic 4.6 uW) for
  a 220 pF high-range conversion, on the extracted core with the logic part scaled. The five
  ngspice runs took 231 s side by side.
- Only tt was run. The logic's slack at the kit's slow and fast corners belongs to the flow bench,
  which was not run here.
