Design notes
============

Each failure met while the first transistor-level cut was built, with its cause and the fix. Every
figure is from the schematic. Where a figure of the cut before a fix is given, it was made again with
the same bench on a copy of the present cells with only the named devices set back to their earlier
sizes. Figures named "by hand" come from the formula quoted and no simulation.

Start follower drove the reference
----------------------------------

In Start the clamp closes the amplifier as a follower of vref while the preset switch, still closed,
ties iin to vref. With the planned preset switch of 8/0.13 um (138 ohm at typical in
``signoff sim signoff/lismon.toml switches --corner tt``), the follower's offset divided by that
resistance flowed into vref. In ``signoff sim signoff/lismon.toml wake --corner tt`` vref then sat
13.3 mV above its source at the release (read from the run's waveforms), and the follower was 4.5 mV from vref (start_follower_mv).

The preset switch is now 0.5/0.5 um, 5.19 kOhm at typical and 7.19 kOhm at ss_cold in the switches
bench. In the same wake run at typical vref is 0.23 mV below its source at the release (waveforms) and
start_follower_mv is 0.63 mV. The worst start_follower over the corners is 2.612 mV (ss_cold) in
``signoff run signoff/lismon.toml``. The price is the photodiode's bias in sleep, 30.3 mV below vref
at 6 uA at typical and 40.5 mV at ss_cold (switches bench), which the follower recovers early in
Start. The project rows start_follower and start_headroom keep the case.

Track-and-hold too slow at ss_cold
----------------------------------

The planned switch (NMOS 0.5/0.13 um, PMOS 1/0.5 um) reached 90.9 kOhm within the output range at
ss_cold, because neither device is well on near mid-supply at 1.08 V and 0 C. That is 364 ns on the
4 pF of the hold and ADC capacitors (``signoff sim signoff/lismon.toml switches --corner ss_cold``).
The switch is now NMOS 3/0.13 um with PMOS 6/0.13 um, 13.5 kOhm and 54 ns worst in the same bench.
The PMOS can be minimum length because its gate is reverse biased in hold. In
``signoff sim signoff/lismon.toml wake --corner tt`` the value held 2 us after ready (0.60267 V) is
within 0.01 mV of the tracked final value (0.60268 V).

Bias current high by the body effect
------------------------------------

The first Rbias, sized by hand from n VT ln(K) / Rbias, ran the bias and every mirrored branch above
their targets, because the body effect on the wide NMOS of the beta multiplier adds to its source
voltage. Rbias was raised to 56 kOhm of rhigh. The bias now runs at 0.977 uA at typical and the
active current is 22.79 uA (wake bench and supply bench in ``signoff run signoff/lismon.toml``).

Mirror ratio lost in the power-down switches
--------------------------------------------

One shared power-down switch in the PMOS sources of the bias mirror left an unmatched drop, which
cut the OTA currents well below their mirror ratios, because a few mV of source degeneration moves
the current of a device at gm/ID of 19 by about 10% (by hand, gm/ID times the drop). Every PMOS source fed from vbp now has its own
0.5/0.3 um switch for each uA, so the drops match. The figures of the shared-switch cut were not kept.

Rc far from the plan's estimate
-------------------------------

The plan expected about 20 kOhm. The phase-margin formula of the subthreshold two-stage method
(Design and Comparative analysis of a Two-Stage Ultra-Low-Power Subthreshold Operational Amplifier,
Section II.C, equation 6) evaluated by hand at 6 uA, with a first-stage capacitance of about 110 fF
estimated from the device sizes, gives 78 kOhm, which is what is drawn. The worst phase margin is
85.82 degrees (ss_cold) in ``signoff run signoff/lismon.toml``.

Second run of the co-simulated sequencer is dead
------------------------------------------------

d_cosim with Icarus does not restart in a second transient of one ngspice session. The input count
reads 0 and every output stays low while ngspice exits 0. The production trim therefore runs in its
own ngspice process before the wake and linearity runs, which are command benches for that reason.
The long-count cycle that gives the final value runs in the same transient as the measured cycles.
Every sequenced deck checks that preset is high in sleep, so a dead co-simulation gives no figure.

Hold node below ground at the first wake
----------------------------------------

The operating point left the open hold node below ground, so the first Start began with an
unphysical charge share. The sequenced benches start the hold and ADC capacitors at 0 V, as after
power-up.

Sequencer clock gate
--------------------

Every flop of the sequencer runs on one gated clock, ``gated_clk``, the output of a kit OR
(sg13g2_or2_1) of ``clk`` and the flop ``idle``. While ``idle`` is high the OR's output stays high, so
in Sleep, and in Ready while wake stays high, ``clk`` reaches that one gate and no flop. The gate
opens at once, through the asynchronous reset of ``idle``, whenever wake differs from the first
wake synchroniser stage or the reset synchroniser is not full. It closes only on an edge of
``gated_clk`` at which every other flop had D equal to Q. ``idle`` then rises just after that edge
while ``clk`` is high, so the OR's output stays high and passes no partial edge. The closing edge
itself changes nothing, and after it every flop, ``idle`` included, holds D equal to Q until wake
moves. The five output flops hold the phase (codes of the phase table), so the sequencer has 16
flops: two in each synchroniser, five outputs, six counter bits and ``idle``.

The argument for each group of flops on the gated clock is as follows.

Reset synchroniser
   rst_n clears both stages at once, and reset_n low opens the gate, so the two release edges come
   from a running clock. The gate cannot close before both stages hold 1.

Wake synchroniser
   The first stage's D is wake itself, so a change of wake opens the gate before the next edge. The
   gate stays open until both stages equal wake. A wake withdrawn before any edge leaves
   ``idle`` low until the next edge, which samples it. A wake withdrawn after the first stage took
   it keeps the gate open, because that stage now differs from wake, so the sample passes through
   the second stage and Start aborts on the following edge. The first stage may go metastable
   when wake moves near an edge, as any synchroniser's first stage can. Either value it settles to
   keeps the gate open until both stages agree with wake, and the second stage still gets a whole
   period to sample it.

Phase
   Only Sleep with the request low and Ready with the request high keep the phase. Every other
   phase changes the phase or the count at every edge, so the gate stays open through Start,
   Settle and Hold, and closes one edge after Sleep or Ready is reached.

Counter
   The count is zero in Sleep and Ready, and the gate closes only on a zero count, so no count is
   left behind a closed gate.

A gate closed on the raw wake level instead (design review, V4) lets a wake low of one or two cycles
in Ready reach the first synchroniser stage only, and ready stays high on the old sample. The
sequencer testbench drives wake pulses and gaps of 0.5, 1, 1.5 and 2.5 clock periods in Sleep and in
Ready with both edges stepped across one period in 15 steps. Independently of its model of the
phases, it checks that ready is high after an edge exactly when wake was sampled high at the
47 rising edges of clk up to two edges before, that every output is at its Sleep level two edges
after wake was sampled low, that ``gated_clk`` never rises while ``clk`` is low, and that it never
rises once the sequencer has settled in Sleep, or in Ready with wake high. A copy of the sequencer
with the gate closed on the raw wake level counted 1826 failures in the testbench, and the present
one counts none (``python3 tb/sequencer.py``).

The supply bench runs the routed sequencer (the final netlist of its OpenROAD flow, 75 cells with
the wire capacitance of the flow's extraction) at transistor level beside the extracted core, with
clk at 10 MHz and 2 ns edges throughout. The figures below come from
``signoff sim signoff/lismon.toml supply --corner X --out build/sim/supply_X`` at each corner, run on
2026-12-25 from 18:38 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, vdda
     - Settle, vddd
     - Ready with wake high, vdda
     - Ready with wake high, vddd
     - Sleep after the wake, vdda
     - Sleep after the wake, vddd
   * - tt
     - 22.80 uA
     - 5.751 uA
     - 3.223 nA
     - 15.21 nA
     - 2.454 nA
     - 14.47 nA
   * - ss_cold
     - 13.89 uA
     - 5.089 uA
     - 1.172 nA
     - 1.605 nA
     - 0.748 nA
     - 1.450 nA
   * - ff_hot
     - 42.67 uA
     - 7.660 uA
     - 41.67 nA
     - 404.2 nA
     - 40.55 nA
     - 372.2 nA

The power-down current is the Ready figure at every corner, 445.9 nA at ff_hot against the
specification's 500 nA, so the row is met and its 50 nA stretch is not. The sequencer takes 91% of
it there, more than the 300 nA aimed at, because its 16 flops leak about 16 nA each (design review,
V1). A header switch on the sequencer's supply would be needed for the stretch. The active current
at tt is 28.55 uA, of which the clocked sequencer draws 5.751 uA in Settle. These figures are of the
16-tap feedback network. With the 64-code trim (Trim) the sign-off run of commit cefde7a reads
9.591 nA from vdda and 404.2 nA from vddd in Ready at ff_hot, 413.8 nA in all, and the same 28.55 uA
active at tt.

Sleep current of the first routed netlist. With the flow's port buffers and a clock tree of
sg13g2_buf_2 the routed sequencer had 82 cells and the receiver drew 477.5 nA in Ready at ff_hot
(435.6 nA of it from vddd), against 410.5 nA with the 67 synthesised cells and estimated wire loads,
and 28.85 uA active at tt (the same supply runs on that netlist). The seven port buffers were
dropped and the clock tree is now built of sg13g2_buf_1, which gave the figures above.

Kit Verilog models rejected by Icarus
-------------------------------------

Icarus 13 stops on the conditional ``ifnone`` edge paths in the kit's standard-cell Verilog, so the
RTL with its kit OR did not compile for the testbenches or the d_cosim image. At build time
lismon/kit_cells.py copies the kit's modules of the cells that the RTL instantiates into
build/seq/kit_models.v without those paths, which carry zero delays, and the kit's primitives are
read from the PDK as they are.

Supply bench stalls with the sequencer as transistors
-----------------------------------------------------

With the 67 synthesised kit cells at transistor level beside the receiver, the supply bench stopped
with timestep too small, a few tenths of a nanosecond after a corner of the clock, reset or wake
source, at tt and ss_cold and in the vddd crossing. A given netlist and set of options stops at the
same instant every time, and the node that ngspice names (clk, vref, iin, the bench buffers'
internal nodes) changes with the options. The sequencer alone stops the same way, and so does a
clock buffer, two inverters and one kit flop at reltol 1e-3. None of these removed the stall: reltol
1e-3 or 1e-5, abstol 10 pA to 100 pA, vntol 10 uV, up to 100 iterations a step, backward-Euler or
trapezoidal integration, trtol 20 to 1000, charge tolerances of 0.1 pC and below, a 1 to 20 ns
longest step, cshunt, rshunt, gmin 10 pS, KLU, wire loads on the sequencer's nets, other clock
source impedances and sources with no corners. The ff_hot run of the first bench (backward Euler,
reltol 1e-3) ran through in 17 minutes.

A charge tolerance of 1 pC removed the stall on the sequencer alone, which points at the charge
truncation test, but on its own it let single steps of 1.4 ns cross a clock edge, and the gate-level
sequence came out wrong (Sleep went straight to Hold). The bench now keeps the 1 pC floor and gives
the clock, reset and wake sources a corner every 0.1 ns along each 2 ns edge and for 2.5 ns after it
(lismon/clock.py), so ngspice's breakpoints keep the step at 0.1 ns or less wherever the flops
switch. On the sequencer alone at tt this gave the same sequence as a run with the project's
tolerances and a 0.2 ns longest step (enable at 0.852 us, preset low at 1.852 us, track low at
5.352 us, ready at 5.452 us), and a vddd current in Sleep of 13.2 nA against 12.3 nA. Corners every
0.25 ns were tried as well and stalled again at tt and ff_hot. A whole run of that bench took about
25 minutes of one core, so it was allowed an hour (Supply bench timeline and pacing).

Start-up fault lost on the extracted core
-----------------------------------------

The planted start-up slip (the injector's gate on vbp) patched the bias schematic alone. Once
lismon_core was simulated from its layout, the patched schematic no longer matched the drawn core,
the start-up bench could not find Rbias's nodes and the run gave no figure, which is no catch
(``bash .ci/run`` on a clean clone, faults check). A designer's slip in a drawn block is in the
layout too, so the patch now changes the layout script in the same way and the fault is rebuilt
with ``make gds``. On the extracted core with the slip the bias stays off at ss_cold and the bench
prints 39 us (``signoff sim signoff/lismon.toml startup --corner ss_cold`` on a patched copy).

Untrimmed transimpedance clipped at ss_cold
-------------------------------------------

The first transimpedance bench of the datasheet stepped the photocurrent from 60 nA to 6 uA at the
mid code 8. At ss_cold that code is about 135 kOhm at 27 C (trim_kohm_code8 of the same run), so 6
uA asks for more than 1.1 V from the 1.08 V supply, and vout stopped at 1.054 V (that version of
``signoff sim characterisation/lismon_datasheet.toml transimpedance --corner ss_cold``). The
untrimmed figure at 0 C came out below the one at 27 C, which the negative temperature coefficient
of rhigh rules out. This is the case of design review R1 without the trim. The bench now steps to 3
uA, which keeps vout below 0.75 V at the codes it uses.

Open observations
-----------------

While the follower precharges the hold and ADC capacitors and recovers the photodiode early in Start,
vref moves by up to 17.2 mV from its source through its 1 kOhm (start_vref_mv in
``signoff sim signoff/lismon.toml wake --corner tt``) and is back within 0.23 mV at the release. No
row of the specification bounds this, and the wake and held-output rows include its effect. A
reference shared with other circuits would see the bump.

In the 16-tap cell the tap decoder stayed powered in sleep, because the selected tap switch had to
stay on (R11 of the design review). It was part of the 41.67 nA that vdda drew in Ready at ff_hot
(supply testbench with the routed sequencer), and its own share was not measured. The present tap
decoder is unpowered in sleep (Trim).

Layout of lismon_core
---------------------

The core is drawn by layout/lismon_core.py, a gdstk script that places the kit's PCells in four rows
and then draws each net of this circuit in its own block. layout/devices.py writes the PCells
through KLayout first, and ``make gds`` runs both. The kit's sg13g2_inv_1 is read from its GDS. The
cell measures 98.6 by 47.8 um (lismon_core.area_um2 = 4709 in ``signoff run
signoff/lismon_core.toml``).

.. figure:: lismon_core.png

   lismon_core as drawn, written by doc/layout_png.py from build/gds/lismon_core.gds.

The rows, from the bottom:

======  ==============================================================================  ============
Row     Devices                                                                         Body
======  ==============================================================================  ============
1       beta-multiplier pair as dummy, B B A B B, tie, B B A B B, dummy, where A is a    substrate
        4/2 um unit of xmn1 and B one of xmn2; then xms1, Rbias (rhigh, 0.5 by 19 um,
        on its side), xms2, the power-down and start-up NMOS and both enable inverters
2       24 PMOS units of 2/0.5 um on vbp between dummies: ten of xmsrc, a tie, xmtail,   NWell, vdda
        xmp1, xmp2, xmtail, a tie, ten of xmsrc; then the PMOS switches and start-up
3       mirror load as dummy, A B, tie, B A, dummy, each a 1.25/8 um unit of xmld1 (A)  substrate
        or xmld2 (B); then xmoff and xmcs (4 fingers of 5/1 um)
4       input pair as dummy, A B B A, dummy, each an 8/1.5 um finger of xmin1 (A) or     NWell, tail
        xmin2 (B), with NWell ties on tail at both ends; Rc (rhigh, 0.5 by 26 um) on
        its side to the right
======  ==============================================================================  ============

Every unit of the load and of the input pair has the same orientation with its drain on the left,
and each side's two units have the same centroid. The load units are lifted so that their tops line
up with xmcs, which keeps the channel between the load and the pair narrow. Cc (cap_cmim, 23 by 23
um) stands right of rows 3 and 4, with its Metal5 bottom plate on out and its TopMetal1 plate led out
to a Metal5 pad on ccmid. Dummies have gate, source and drain on one net (vssa, vdda, or tail in the
pair's well), with the gate tied to the left stripe on Metal1, so LVS drops them.

A channel lies below each row and one above the top row. Each channel has a fixed list of Metal3
tracks, written out at the head of the script, and sources, drains and gates reach the track of
their net in the adjacent channel on Metal2. A net that spans two channels is joined by a Metal4
line at a named device, and each track runs only between the pins and the Metal4 lines of its net.

=========  ===========================================================================================
Net        Route
=========  ===========================================================================================
first      one track between the load and pair rows, from the B drains of the load through the pair's
           inp drains and the left end of Rc to the gate of xmcs, with a short Metal4 drop beside
           xmoff to a stub under the load row
mirror     the track nearest the load row, joining the A drains and all four gates of the load with
           the pair's inn drains
tail       the two xmtail drains below the units row and the pair's sources and well ties, joined by
           one Metal4 line at xmtail
out        the twenty xmsrc drains below the units row, xmcs's drains below the load row, a Metal4
           line at xmcs, a Metal4 drop onto the plate of Cc, and the port
ccmid      the right end of Rc to the pad left of Cc
vbp        the wide bias NMOS drains under the bias row, xmp1's and xmpu's drains under the units row
           and every unit gate above it, joined by a Metal4 line at xmp1
vbn        the narrow bias NMOS drains and xmpd under the bias row, the bias gates and xmp2, xmsb and
           xmsi above it, joined by a Metal4 line at xmp2
=========  ===========================================================================================

enable, its complements and kick stay at the right end of rows 1 and 2, and no track of theirs
shares a channel span with first or mirror. vssa runs under the bias row and along the left edge on
Metal4 to the load row, and vdda has one track under the units row. The ports are Metal3 pins
(30/2, with a label on 30/25) at the cell's edge: vdda, vssa, inp and inn on the left, out and
enable on the right.

Because every unit is its own PCell, the extracted netlist holds xmn2 as eight 4 um devices, xmsrc as
twenty 2 um devices, each input transistor as two 8 um fingers and each load transistor as two 1.25
um units. signoff merges them before the comparison, so the schematic keeps its device split.

Checks
~~~~~~

All from ``signoff run signoff/lismon_core.toml`` on the present layout, which ended in SIGNOFF PASS,
and the rule script.

=====================================  ===================================  ==============================================================
Check                                  Result                               Run
=====================================  ===================================  ==============================================================
DRC, kit deck                          0 errors                             ``signoff run signoff/lismon_core.toml``
LVS                                    38 devices and 23 nets match         same run
Wiring capacitance                     247.9 fF                             same run
Core bias start-up, worst corner       0.2075 us (ss_cold)                  same run, row core_bias_startup
Layout fault (pair well on vdda)       caught by LVS                        same run
LU.b and wide-metal spacing            0 violations                         ``python3 -m lismon.rules build/gds/lismon_core.gds``
=====================================  ===================================  ==============================================================

lismon/rules.py measures LU.b (every part of N+ active outside NWell within 20 um of a P+ substrate
tie) and the wide-metal spacing rules (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside
Metal2 to Metal5 wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run
pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um). It takes the layer
numbers from the kit's layer map and runs in ``make test``. Every wire of the core is 0.26 um wide,
and the wide shapes are the inverters' rails, the Cc plate and its pads. An unshielded KLayout space
check beside every shape wider than those limits found no neighbour closer than the rule.

Extracted figures of the first layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout gave every net a Metal3 track per channel and joined them on a Metal4 spine right
of the rows. The figures below were made on that layout and have not been made again on the present
one, except where the next section says so. Each comes from ``signoff sim signoff/lismon.toml BENCH
--corner C``, which simulates the extracted core (Magic, capacitance only) with the feedback network
and the track-and-hold as schematics. The schematic column is the same command on the schematic with
its estimated wire loads, before the layout key was added. The core bias start-up comes from
``signoff sim signoff/lismon_core.toml startup --corner tt`` on the core alone, and its worst value
from the spec check of ``signoff run signoff/lismon_core.toml``.

=====================  ==========  ==================  ==================
Figure                 Corner      Schematic           Extracted
=====================  ==========  ==================  ==================
wake_us                tt          4.837 us            4.837 us
wake_us                ss_cold     4.837 us            4.837 us
wake_us                ff_hot      4.837 us            4.837 us
ready_margin_us        ss_cold     1.737 us            1.736 us
held_v                 tt          0.60267 V           0.60267 V
phase_margin_deg       tt          92.3 deg            86.97 deg
phase_margin_deg       ss_cold     85.8 deg            80.77 deg
phase_margin_deg       ff_hot                          84.52 deg
start_phase_margin     ss_cold                         97.94 deg
offset sigma, 30 runs  tt          1.002 mV            0.889 mV
vn_uvrms               tt          58.4 uVrms          58.44 uVrms
bias_startup           tt          0.156 us            0.208 us
iactive_ua             tt          22.79 uA            22.79 uA
isleep_na              tt                              2.227 nA
core_bias_startup      tt                              0.207 us
core_bias_startup      worst                           0.289 us (ss_cold)
=====================  ==========  ==================  ==================

On the first layout the phase margin fell by about 5 degrees. The schematic had 5 fF of
estimated load on first, and the drawn first and mirror nets carried 76 fF each, mostly on their
long Metal3 tracks and the spine (next section). The offset samples differ from
the schematic's because the extracted devices are split into units, each with its own mismatch, so
the two sigmas are two draws of one spread.

The supply figures were made on a scratch copy whose supply bench probes Rbias by the extracted
names (next section). The committed supply bench still stops on the extracted core.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

NBL.a at every NWell tap. The deck derives nBuLay from NWell wider than 3 um, and the ntap1 PCell
adds its own nBuLay square, which joined the derived layer in slivers under 1 um. layout/devices.py
now clears nBuLay from the tap.

M1.d under 0.3 um devices. The Via1 landing pad on a 0.3 um source or drain stripe left less than
0.09 um² of Metal1. Every landing pad is now 0.31 um square.

M2.b beside the gate of 0.3 um devices. The gate riser started 0.19 um above the drain riser. The
gate via now sits 0.4 um above the active area.

LU.a in the PMOS row. With taps only at its ends the 48 um row of bias units left P+ active more than
20 um from an NWell tie. A tap now stands on each side of the four central units (xmtail, xmp1, xmp2,
xmtail).

M3.b and M4.d at the Miller capacitor. The Metal3 strap to the top plate crossed a channel track,
and the Metal4 landing pads were under 0.144 um². The straps now run through row bands, where there
is no Metal3, and the pads are 0.4 um square.

Inner nodes of the extracted core. On the extracted core the wake, offset and noise benches stopped
with "no writable vector found", because the flat netlist names Rbias's ends xbias_source2 and
xbias_rbottom, and signoff renames probes only below a drawn cell that the deck itself instantiates
(the benches reach the core through the lismon subcircuit). The wake bench now picks the names from
the netlist it is given, and the offset, noise and supply decks use the flat names.

Wide-metal check blind beside a wide neighbour. lismon/rules.py ran the separation check between the
metal and its wide part shielded, so the wide part's own edge hid a neighbour that was wide too or
part of the same polygon. Two 0.5 um Metal2 lines 0.22 um apart over 4 um gave 0 violations, and so
did the same lines drawn in 0.8 um pieces and a U-shaped polygon with a 0.5 um and a 0.3 um arm. The
check now runs unshielded and reports a violation found from both sides once. The three cases are
caught at 0.23 um and pass at 0.24 um in the rules tests, and the drawn core still gives 0
violations (``python3 -m lismon.rules build/gds/lismon_core.gds``).

Wiring of the redrawn core and the mirror load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout loaded the first stage. Every net ran on its own Metal3 track across the whole
channel to a Metal4 spine right of the rows, so first carried 75.6 fF of wiring, 69% of the 110 fF
that Rc was sized for, with 19 fF of it to mirror, 12 fF to kick and 10 fF to enable. The load was
drawn dummy, xmld1, xmld2, dummy, with centres 9.3 um apart and in opposite orientation, while its
threshold mismatch reaches the input at about half the weight of the pair's. The present layout
draws every net beside its devices (previous sections) and splits each load transistor into two
1.25/8 um units, placed A B B A with dummies at both ends and a tie in the middle, in one orientation
like the input pair. W/L and W·L of each load transistor are those of the schematic, which still
holds one 2.5/8 um device a side.

The wiring capacitance of a net is the sum of every extracted capacitor (Cw in the netlist) with the
net at one end. The table splits it into the capacitors whose other end is vssa, which is also the
substrate, and those to any other net, and a capacitor between two of the listed nets counts for
both. Both columns come from build/signoff/lismon_core/netlists/lismon_core.spice after ``signoff
run signoff/lismon_core.toml``, the first on the first layout (commit 435516b) and the second on the
present one.

=======  ==============================  ==============================
Net      First layout: total (vssa,      Present layout: total (vssa,
         other nets)                     other nets)
=======  ==============================  ==============================
first    75.6 fF (10.6, 64.9)            18.1 fF (11.5, 6.7)
mirror   76.3 fF (14.1, 62.2)            19.6 fF (16.8, 2.7)
out      68.7 fF (15.4, 53.3)            34.8 fF (11.0, 23.8)
ccmid    22.5 fF (5.5, 17.0)             5.8 fF (3.6, 2.2)
tail     51.0 fF (7.8, 43.3)             16.7 fF (1.0, 15.7)
vbp      89.5 fF (21.3, 68.2)            46.1 fF (11.9, 34.2)
vbn      103.3 fF (39.8, 63.5)           44.4 fF (20.6, 23.8)
all      526.1 fF                        247.9 fF
=======  ==============================  ==============================

On the present layout first couples 0.6 fF to ota_enable_b (the gate of xmoff, which clamps first
itself), and neither first nor mirror has any capacitor to enable or kick in the extracted netlist.
The largest part of out's share to other nets is 13.5 fF to outsource, inside the xmsrc units.

The phase margin of the loop, from ``signoff sim signoff/lismon.toml loop --corner C --out
build/sim/loop_ext -j1`` on the extracted core and the same command with ``--schematic``, both with
the 16-tap feedback network of that time:

=======  ==============  =======================  =========================
Corner   Schematic       Extracted, first layout  Extracted, present layout
=======  ==============  =======================  =========================
tt       92.48 deg                                91.51 deg
ss_cold  86.04 deg       80.77 deg                85.05 deg
ff_hot   89.77 deg                                88.90 deg
=======  ==============  =======================  =========================

The extracted margin at ss_cold is within 1.0 deg of the schematic's. The start follower's margin at
ss_cold is 103.1 deg extracted against 104.1 deg on the schematic. With the 64-code feedback
network (Trim) the sign-off run of commit cefde7a gives 84.81 deg at ss_cold on the present layout,
and ``signoff sim signoff/lismon.toml loop --corner ss_cold --schematic`` on the same commit gives
85.78 deg, so extraction costs 0.97 deg. The figures of the previous section are of the first
layout. The README's results give every row on the present one.

Failures met while redrawing:

- The bottom plate of Cc was left off out in LVS. The Metal4 drop from the out track to the plate's
  Via4 was drawn as if the plate lay above the track, but the plate's via sits 0.8 um below it, so
  the drop missed the track's Via3. The drop now spans between the two vias in either order.
- M3.d (0.144 um²) at the kick track under the units row and the enable track above it. Each joins a
  single pin to a Metal4 line at the same place, so the track was 0.4 um long. Every track is now at
  least 0.6 um long.
- V2.a at the vdda track. The inverter's supply riser and xmsa's source riser stand 0.1 um apart,
  and their two Via2 squares merged into one shape that is no longer 0.19 um square. Risers closer
  than 0.4 um now share the first one's via, and their Metal2 overlaps.

With each net drawn by its own block, moving the pair's well ties to vdda in the row list alone
would leave the well floating. The planted fault of the pair's well therefore also draws the ties to
the vdda track, so it is still the slip that it names, and LVS catches it. The planted start-up
fault changes the injector's gate to vbp in the row list, which lands it on the vbp track above the
units row. On a copy with that fault applied, ``make gds`` and ``signoff sim signoff/lismon.toml
startup --corner tt`` gave a start-up time of 6.90 us against the 2 us limit.

Mismatch of the wake
--------------------

The wake bench was run at typical with 30 fixed-seed mismatch samples by ``make mismatch``, with
the core extracted and the feedback network and the track-and-hold as schematics. For the present
IP that is ``signoff sim characterisation/lismon_datasheet.toml wake_3ua --corner tt --samples 30``,
the wake bench without its full-scale cycles, and for the earlier columns ``signoff sim
signoff/lismon.toml wake --corner tt --samples 30``. Each sample trims Rf and then wakes on the same
draw. ``python3 -m lismon.mismatch`` summarises the samples. The error of the held output is
taken against 0.30 V + 100 kOhm x 3 uA = 0.600 V, and sigma is the sample standard deviation. The
first column is the present IP (rppd bias, Cc and Rc set at ss_cold, Cf of 2.2 pF, the trim on the
product's cycle, run started 2026-12-26 11:19 UTC on the cells of the sign-off run), the second the
power-gated IP before it (Cf of 3.12 pF, the trim on the old cycle, run started 2026-12-26 05:06 UTC
on commit 1f5d63c), the third the 64-code trim with Cf of 4 pF and counts of 10 and 35 (run started 2026-12-26
00:12 UTC), the fourth the 16-tap trim on the first layout (run started 2026-12-25 14:50 UTC), and
the fifth the cells of the third column at typical without mismatch (``make``, the same day).

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples, present
     - 30 samples, power-gated, 3.12 pF
     - 30 samples, 64-code trim, 4 pF
     - 30 samples, 16-tap trim
     - Typical, no mismatch
   * - Held output error, mean
     - -0.313 mV
     - +0.055 mV
     - -0.169 mV
     - -3.095 mV
     - -0.05 mV
   * - Held output error, sigma
     - 0.843 mV
     - 1.055 mV
     - 1.06 mV
     - 3.484 mV
     -
   * - Held output error, 3 sigma
     - 2.528 mV
     - 3.165 mV
     - 3.181 mV
     - 10.45 mV
     -
   * - Held output error, worst
     - -1.775 mV
     - 1.99 mV
     - -1.98 mV, +1.83 mV
     - -7.59 mV, +4.49 mV
     -
   * - Held output less the trim's own held output, worst
     - 0.004 mV
     - 0.512 mV
     - 0.018 mV
     -
     - 0.01 mV
   * - Settling time, mean and sigma
     - 1.635 us, 0.019 us
     - 2.016 us, 0.021 us
     - 2.850 us, 0.019 us
     - 2.848 us, 0.028 us
     - 2.855 us
   * - Settling time, least and greatest
     - 1.599 us, 1.676 us
     - 1.956 us, 2.052 us
     - 2.789 us, 2.879 us
     - 2.801 us, 2.908 us
     -
   * - Ready margin, worst
     - 1.161 us
     - 0.7854 us
     - 1.958 us
     - 1.929 us
     - 1.981 us
   * - Wake time, worst
     - 2.838 us
     - 2.838 us
     - 4.837 us
     - 4.837 us
     - 4.837 us
   * - Trim code
     - 23 in 7 samples, 24 in 19, 25 in 4
     - 23 in 4 samples, 24 in 21, 25 in 5
     - 23 in 4 samples, 24 in 21, 25 in 5
     - 5 in 25 samples, 6 in 5
     - 25

In the present IP every sample keeps at least 1.161 us of ready margin at 3 uA and holds within
1.8 mV of 0.600 V. The held output of the wake equals the trim's own to within 4.3 uV in every
sample (trim_to_wake_uv of the bench, -0.38 to +4.31 uV), against up to 0.512 mV in the power-gated
IP before, whose trim still ran the first cut's cycle on kit buffers (design review S2).

With the 16-tap cell one step of Rf was 3.5% of its value, about 10.6 mV of held output at 3 uA,
so the trim alone left up to about 5.3 mV of error either way, and five samples lay below 0.594 V.
The 64-code trim steps by 1.1% (3.3 to 3.4 mV at 3 uA) and picks the code by the held output
itself, so the amplifier's offset is trimmed with Rf. Every sample now holds within 2 mV of 0.600 V,
the mean and 3 sigma lie well inside the 6 mV band, and no sample uses a code within 23 of either
end. Settling moves by 0.09 us over the samples against at least 1.958 us of ready margin.

The trim and the wake first ran on different draws. Mismatch is drawn instance by instance in netlist
order, and the trim deck placed four control buffers ahead of the receiver while the wake deck placed
five. In one sample the input pair's delvto read -0.13 mV in the trim deck and -0.06 mV in the wake
deck. Both decks now place the receiver first, and the same probe reads equal values in both. Runs
without mismatch are unchanged (the typical wake figures above are the same as before).

The kit's rhigh mismatch model draws resistors high on average. In resistors_mod_mismatch.lib the
number of standard deviations is nsmm_rsh = gauss(1, 1, 1), whose mean is 1 and not 0. Over the 30
samples of an earlier run on the schematic core (started 2026-12-25 12:57 UTC), Rf at code 8 read
109.43 kOhm on average (sigma 0.66 kOhm) against 108.13 kOhm without mismatch, 1.2% high. The trim
runs on the same draw and absorbs the shift, which is why most samples pick a lower code than the
typical corner (5 against 6 with the 16-tap cell, 24 against 25 now). Mismatch figures of any rhigh
resistor, Rbias included, should be read with this offset in mind.

Trim
----

Rf is a fixed rhigh (xfixed, 1 by 48.95 um) followed by a coarse and a fine string of identical rhigh
units of 2 by 1.44 um (1.1 kOhm, 1.1% of R0, where R0 is the drawn 100 kOhm at typical). The coarse
string has eight taps seven steps apart, and each step is eight units in series, so a coarse step
matches eight fine steps including the units' heads. One of eight coarse switches connects its tap to
the inner node middle, and the fine string of seven units hangs from middle with eight taps, one of
which a fine switch connects to iin. Code 8k + j on rtrim[5:0] puts 8k + j units in series with
xfixed and two switches. The fine switches (5/0.13 um) sit at iin, at virtual ground. The node
middle rises above vref by up to seven units times 6 uA (46 mV at typical), so the coarse switches
are 20/0.13 um (about 100 ohm at ss_cold) to keep their resistance, and with it Rf, from moving with
the signal. Only eight switches load iin and eight load middle. The unit was sized for matching
rather than minimum length: one unit of 2.9 um² varies by 2.3% (25 ohm, 0.025% of R0) over 40
mismatch draws, against 7% for a 1 by 0.64 um unit of the same value (a plain ngspice deck with the
kit's resistor mismatch library, outside signoff).

Each decoder is three kit inverters and eight kit nor3 cells on the local rail, which a 1/1 um PMOS
header feeds from vdda while enable is high. enable_n comes from a hand-sized inverter (NMOS 0.3/0.13
um, 0.33 nA off at ff_hot by the tool notes' table, against 0.8 nA for the kit's inverter with its input
low). While enable is low an NMOS pulls the rail to vssa, so no charge on the rail hides the header's
leakage, every select line is low and every tap is open. In Sleep and Ready the park switch (NMOS
1/0.13 um, gate on enable_n) holds ota_out at iin. It shorts the two plates of Cf, so Cf's charge
cancels in the cell instead of flowing into vref as it would through a switch to vref.

Rf at 27 C, with ota_out 0.3 V above iin as at 3 uA, is given below with the codes that the production
trim chose (``signoff sim characterisation/lismon_datasheet.toml trim_network --corner C`` for Rf and
steps, trim_code of ``signoff sim signoff/lismon.toml wake --corner C``, schematic feedback network).
The step is the largest and smallest difference between neighbouring codes, in percent of R0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rf at code 0
     - Rf at code 63
     - Step
     - Trim code
     - Codes to spare, low and high
   * - tt
     - 72.80 kOhm
     - 142.1 kOhm
     - 1.095 to 1.101%
     - 25
     - 25, 38
   * - ss_cold (wcs)
     - 91.14 kOhm
     - 176.5 kOhm
     - 1.341 to 1.357%
     - 7
     - 7, 56
   * - ff_hot (bcs)
     - 54.62 kOhm
     - 107.8 kOhm
     - 0.816 to 0.874%
     - 54
     - 54, 9
   * - tt, 10 mismatch samples
     -
     -
     -
     - 23 to 25
     -

At typical the range is 0.728 to 1.421 R0, so 0.76 R0 falls 2.9 codes above code 0 and 1.39 R0 2.8
codes below code 63. The code depends on the resistor corner and hardly on the process, because the
trim runs at 27 C and 1.2 V, so the crossings are expected to trim near 7 (wcs passives) or near 54
(bcs passives). ``make crossings`` (runs from 2026-12-26 00:12 UTC, present layout) gave exactly
those codes at all seven crossings (design review, Crossings). The
largest step, at ss_cold, is 1.36% of R0.

The production trim runs one product cycle at 3 uA, 27 C and 1.2 V for each code it tries, from
Sleep and with the product's counts (python3 -m lismon.cycle writes them into the control file
from rtl/lismon_seq.sv, and a test fails when they differ). Enable, clamp and track rise at
0.1 us, preset and clamp fall after Start, track falls after Settle, enable falls and preset
closes one cycle later, and the held output is read 2 us after that, with the ADC load
connected, as the wake bench reads it. Each control passes a kit buffer and the isolation gate
and driver of lismon_power, so its edge and the pedestal it leaves are the product's. The search
tries codes 16 and 48, then code 0 or 63 if both lie on one side of 0.600 V, and then
interpolates inside the bracket, never on one of its ends, until the bracket's codes are
neighbours. The nearer of the two is kept. Codes far from the target are still settling at the
hold edge, so no slope between them decides the code (design review L5). A held output that does
not rise with the code between any two codes tried voids the run. trim_code and trim_held_v are
the chosen code and its own held output. tests/test_trim_search.py runs the control file on
curved held outputs of a behavioural source. At the three corners without mismatch the trim
took four or five trials.

The held rows run the trim and one product wake (held bench, 10 fixed-seed mismatch samples at tt,
extracted core with the feedback network and the track-and-hold as schematics, 22 s a sample). The
first column comes from ``signoff sim signoff/lismon.toml held --corner tt`` on the first layout of
the core, while the trim was designed, and the second from the sign-off run of commit cefde7a in
``bash .ci/run`` on a clean clone, on the present layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 samples, first layout
     - 10 samples, sign-off run
     - Limit
   * - Held output error, mean
     - +0.621 mV
     - -0.137 mV
     - within 1.5 mV
   * - Held output error, 3 sigma
     - 2.728 mV
     - 1.865 mV
     - at most 4.5 mV
   * - Held output error, least and greatest
     - -0.657 mV, +1.523 mV
     - -0.852 mV, +1.355 mV
     -
   * - Trim codes
     - 23 in 3, 24 in 6, 25 in 1
     - 24 in 8, 25 in 2
     -
   * - Wake's held output less the trim's
     - +0.007 to +0.014 mV
     -
     -

The 30-sample wake of ``make mismatch`` on the present layout is in Mismatch of the wake.

At typical without mismatch the wake bench gives trim_code 25 and a held output of 0.60002 V.

The hazards of the tap network, from ``signoff sim characterisation/lismon_datasheet.toml trim_network
--corner C`` (schematic feedback network alone; the worst of codes 0, 31, 32 and 63 asleep and of
codes 0 and 63 for the current into iin). ``make datasheet-runs`` ran the same bench again on the
final cell (2026-12-26 from 00:44 UTC) and gave the same figures:

.. list-table::
   :header-rows: 1

   * - Hazard
     - tt
     - ss_cold
     - ff_hot
   * - Capacitance at iin besides Cf, mid code, 1 MHz
     - 517.8 fF
     - 531.6 fF
     - 505.1 fF
   * - Current into iin that does not pass through Rf, out at vref and at 0.9 V
     - 0.151, 0.146 nA
     - 0.012, 0.012 nA
     - 1.702, 1.662 nA
   * - vdda current of the trim network asleep, preset closed
     - 0.033 nA
     - 0.003 nA
     - 0.608 nA

The capacitance at iin includes the preset, clamp and park switches and the 50 fF wire estimate. At
the mid code the fine switch 0 joins middle straight to iin, so the coarse switches' drains count in
full. The same measurement on the 16-tap cell of the previous revision, in a plain ngspice deck
outside signoff, gave 365.1 fF at tt. The phase margin at ss_cold is 80.63 deg (97.66 deg in the
start follower) from ``signoff sim signoff/lismon.toml loop --corner ss_cold``, against 80.77 deg in
the sign-off run of the 16-tap cell, and 86.81 deg at tt and 84.47 deg at ff_hot from the same bench.
These loop runs, and the linearity, wake, model, noise and supply runs below, were made on the first
layout of the core while the trim was designed. The current into iin at ff_hot is 2.8% of the lowest
photocurrent of 60 nA. It grows with the width of the switches in the path and barely changes with
the output level, so it acts as an offset of 0.17 mV at the output at 70 C, which the end-point line
of the nonlinearity takes out. The nonlinearity is 0.003672% of full scale at ss_cold and 0.002834%
at ff_hot (``signoff sim signoff/lismon.toml linearity --corner C``, trim codes 7 and 54), against
0.009345% at ss_cold for the 16-tap cell. The sleep current at ff_hot is 0.608 nA against the 3 nA
aimed at. Of it, 0.30 nA flows in the enable_n inverter's NMOS and 0.09 nA in the header (device
currents in a plain ngspice deck of the cell at ff_hot outside signoff). The supply bench at ff_hot
(``signoff sim signoff/lismon.toml supply --corner ff_hot``, extracted core, routed sequencer as kit
cells at transistor level, code 32) reads 10.68 nA from vdda in Sleep and in Ready, against 41.67 nA
with the 16-tap cell in the sign-off run, and 414.9 nA for vdda and vddd together. The sequencer's
404.2 nA is unchanged.

Sleep and Ready with the park switch were checked in ``signoff sim signoff/lismon.toml wake --corner
C``. At tt vout stays within 1.4 uV from 20 ns after the hold edge until 2 us after ready while
ota_out falls from 0.600 V to iin (0.282 V) at ready. At ff_hot vout moves by +0.010 mV over the same
span. start_follower_mv and start_headroom_mv read 0.651 mV and 178.3 mV at tt and 1.503 mV and
168.5 mV at ss_cold. Ready margins are 1.978 us (tt), 1.756 us (ss_cold) and 2.267 us (ff_hot),
with the wake time 4.837 us at each. The model bench gives settle_error_pct = 0.135% and
ready_margin_us_model = 1.981 us at tt, and the noise bench 58.69 uVrms at tt.

On the present layout of the core the sign-off run of commit cefde7a (``bash .ci/run`` on a clean
clone) gives the same trim codes (25, 7 and 54), a phase margin of 84.81 deg at ss_cold, a
nonlinearity of 0.003839% at ss_cold, a ready margin of at least 1.761 us (ss_cold), and a vdda
current asleep of 1.127, 0.439 and 9.591 nA at tt, ss_cold and ff_hot (413.8 nA with the sequencer
at ff_hot).

The failures met while the trim was built:

- The earlier trim set six parameters on one alterparam line, and ngspice 45 applies only the first
  assignment of such a line (a two-parameter deck confirms it). Only en changed, so the trim's
  transient kept the bench's enable and tracking state. Each parameter is now set on its own line,
  and the trim restores every one it changes before the bench's own runs.
- With 10/0.13 um tap switches, 1.33 nA entered iin at ff_hot besides Rf (out at 0.9 V, code 0,
  plain ngspice deck of the cell outside signoff), with two switches on in the path. The current
  scales with the switches' width, and 5/0.13 um switches (about 400 ohm each at ss_cold, a fixed
  part of Rf) halved it to 0.61 nA. The fine switches stay at that size.
- With 5/0.13 um coarse switches the nonlinearity at ss_cold rose to 0.06178% of full scale (from
  0.009345% with the 16-tap cell), a bow of 0.39 mV at 3 uA. The trim picks code 7 there, so seven
  fine units lie below middle, middle rises by 60 mV at 6 uA and the coarse switch's resistance
  rises with it. At 20/0.13 um the bow is 0.076 mV for the network alone (plain ngspice deck outside
  signoff) and the bench reads 0.003672%. The wider switches add capacitance at middle and current
  into iin, both given above.
- The first version read each trial's held output with meas, which prints the value under its own
  name, so the plain decks printed held_now once a trial and signoff listed it as a figure. The trial
  now takes the last point of the transient.
- The noise bench lost its integrated noise (no such plot named noise2), because ngspice numbers
  every plot in one sequence and the trim's extra transients moved the number. The bench now writes
  the integrated noise from the current plot right after the noise analysis, and reads 58.69 uVrms at
  tt (``signoff sim signoff/lismon.toml noise --corner tt``).

Verilog-A model
---------------

The model testbench fits the model of model/lismon.va to block simulations at each corner and wakes
it beside the transistors. The failures met while it was built follow, each with its cause and fix.
"First cut" figures come from ``signoff sim signoff/lismon.toml model --corner tt`` with the testbench
as it then was, on the extracted core.

The amplifier fit first solved for Rc and Cc together with the other six elements of the two-stage
amplifier from the node voltages of two AC runs. The node between Rc and Cc fixes only their
product, and the fit returned gm1 = 6.43 uS, Cc = 0.323 pF and Rc = 292 kOhm against 25 uS, 0.8 pF
and 78 kOhm in the amplifier's sizing. Rc and Cc are now simulated alone, as the core's netlist
draws them, and only the remaining elements are fitted. The same run then gives gm1 = 22.18 uS, Cc =
0.797 pF and Rc = 84.51 kOhm.

In the first model wake every node of the model sat near -1e9 V. The operating point is taken before
the sequencer leaves reset, so every switch of the model was open and the photocurrent had no path
but the model's minimum conductance. The transistors' switches have junctions that hold the nodes
near the rails, and the model now has junction diodes at iin, ota_out and vout.

The bias start-up time constant came out as 1.39 ns, because the drop across Rbias overshoots to
96 mV on the start-up kick before it settles at 57 mV, so the 63% point falls at once. The time
constant is now the time until the drop stays within 5% of its settled value, divided by ln 20
(69.0 ns at tt).

With the first-stage tanh as its only nonlinearity the model gave 0.0002988% of full scale end-point
nonlinearity with the ss_cold parameters, against 0.009345% for the transistors in the sign-off run's
linearity testbench at ss_cold. The output current through Rf is taken from the second stage's NMOS,
so the loop gain falls with the photocurrent. The testbench now fits the amplifier at 0, 3 and 6 uA
of load, and the model's gm2 and output conductance follow the current in Rf. With it the model
gives 0.01547% at ss_cold (``make model-records`` with the 16-tap cell, 0.01505% with the present
cells in the run of 2026-12-26).

The planted Cf slip (tests/faults/cf_without_two_pi.patch) first gave no figure at all, because the
held output of both the transistors and the model was still settling at the hold edge, and a held
output does not move afterwards. The model's wake figures now take the end of the window as the
settling time when the output is outside the band there, and an unsettled transistor wake leaves
out only settle_error_pct. With the slip the testbench prints ready_margin_us_model = -2 us at tt,
ss_cold and ff_hot (patched copy). The production trim of the slipped circuit picks code 15 at tt, because
the transimpedance step has not settled when the trim reads it.

The records script first ran ngspice without the kit's device models, because it is not started by
``signoff``. It now uses the start-up file that signoff wrote for the model testbench's run.

The fitted slew current, Cc times the mean slope of the follower's output between 20% and 60% of a
0.2 V step, is 1.331 uA at ss_cold, close to the tail current there, but 6.301 uA at tt and 11.19 uA
at ff_hot. At those corners the step is not slew-limited over that part of its height. This is left
open, because the settling part of the wake holds within 0.4% of the transistors' at every corner.

Sequencer through the OpenROAD flow
-----------------------------------

The sequencer is placed and routed by the stock OpenROAD flow scripts for ihp-sg13g2 (flow/run.sh
with flow/config.mk and flow/lismon_seq.sdc). Yosys reads the RTL through read_slang, and the kit
OR ``clock_gate`` stays an instance of sg13g2_or2_1 throughout. The flow repairs and reports the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% early and late derate and
a hold margin of 0.1 ns. The flow's ``make lvs`` fails as installed, so the run stops at the final
report and LVS is not run.

The constraints give clk a 100 ns period and keep five exceptions:

.. list-table::
   :header-rows: 1

   * - Path
     - Constraint
     - Reason
   * - idle to the OR's B pin
     - at most 40 ns, at least 0 ns
     - idle must settle while clk is still high after the edge that launched it. OpenSTA infers no
       gating check on an OR, so the window is given as a path delay.
   * - wake to the first wake synchroniser stage
     - at most 10 ns, no hold check
     - The two-flop synchroniser takes the asynchronous wake.
   * - wake through call_n to idle's reset
     - at most 10 ns, no removal check
     - The gate opens asynchronously, and wake can release the reset at any time. A release
       near an edge is harmless, because every other flop then has D equal to Q.
   * - wake through busy to idle's D input
     - at most 10 ns, no hold check
     - While wake differs from the first stage, call_n holds idle in reset.
   * - rst_n to the reset synchroniser
     - at most 10 ns, no removal check
     - The two-flop reset synchroniser takes the release.

``clock_gate`` is marked dont_touch. The ports get no buffers, because every cell leaks into the
sleep current, the outputs drive the receiver's switches beside the sequencer, and the inputs come
from buffers of the chip's logic. In the final netlist the clk port drives the OR's A pin and
nothing else, and the clock tree (a root and four leaf sg13g2_buf_1) hangs from the OR's output. In Sleep the OR is therefore the only
cell on the running clock that switches. The flow testbench fails if the clk port reaches any other
pin.

The flow testbench (``signoff sim signoff/lismon.toml flow --out build/sim/flow``) runs the flow
from scratch and times the final layout with the flow's own extraction at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 9.286 ns
     - 9.719 ns
   * - Worst hold slack
     - 0.3288 ns
     - 0.1360 ns

The worst setup slack is the 10 ns bound of the wake paths. Between flops the worst setup slack is
78.84 ns at the slow corner (the flow's final report). Detailed routing ended with no violation.
The routed sequencer has 75 cells with 1348 um² of cell area (16 flops, the OR, 46 other logic
cells, 4 inverters, 5 clock buffers, 2 buffers added by placement and a tie cell) in a die of 101
by 101 um, with 1704 um of routing on Metal2 to Metal4. The fill cells (sg13g2_fill_1 and sg13g2_fill_2) contain no devices and are left out of
the final netlist. The flow took 104 s of one core in that run and 106 s in a run of flow/run.sh alone, of which
the steps that the flow logs took 56 s.

.. figure:: lismon_seq.png

   The routed sequencer, written by doc/seq_layout_png.py from the flow's final GDS.

Failures met in the flow
~~~~~~~~~~~~~~~~~~~~~~~~

Pin order of the routed netlist. OpenROAD writes the ports of 6_final.v in alphabetical order, so a
subcircuit in the netlist's order would have swapped clk, wake and the outputs in the supply bench.
lismon/kit_cells.py now takes the pin order from mk/seq.mk and rejects a netlist whose ports differ
from it.

Numeric node names. OpenROAD's nets ``_01_`` and so on became SPICE nodes 01, 07 and so on, which
ngspice may read as numbers. Such names now get a leading n.

No check on the clock gate's enable. OpenSTA reported no path into the OR's B pin, so idle was
untimed. A path delay from idle's clock pin to the B pin now bounds it (the table above). OpenSTA
warns that the B pin is no valid endpoint (STA-1551) but reports the path.

Clock gate without supply connections. With ``clock_gate`` marked dont_touch, the flow's
global_connect skipped it (ODB-0383), and the final database had its VDD and VSS pins on no net,
although the cell abuts the rails. A step after the power grid (flow/connect_clock_gate.tcl) now
lifts the mark, connects the supplies and sets the mark again. The netlist and the extracted
capacitance came out the same as before.

Open output of a clock dummy load. With the counts of 7 and 20 the flow's clock tree synthesis
placed a dummy load inverter (clkload0) whose output is left open, and lismon/kit_cells.py refused
the netlist because a pin was not connected to one net. An open output pin of a kit cell (X, Y, Q,
Q_N, GCLK, L_HI, L_LO) now gets a node of its own, and an open input is still refused.

Sleep current, loop speed and counts
------------------------------------

This section covers the receiver's vdda current in Sleep, the choice of Cf from the step response
and the sequencer's counts that follow from it. Every figure comes from ``signoff sim`` on the
configuration named beside it, one corner at a time, with lismon_core extracted from its layout
and lismon_feedback and lismon_th as schematics. Before every run the production trim set the
code at the corner's process (25, 7 and 54 at tt, ss_cold and ff_hot).

Sleep current by branch
~~~~~~~~~~~~~~~~~~~~~~~

The sleep_branches bench of characterisation/lismon_datasheet.toml trims, then runs a 3 us
transient that starts in Sleep (enable, clamp and track low, preset high, each from a kit buffer
on vddd, dark photodiode). Each block takes vdda through its own 0 V source, averaged from 1 to 3
us. An operating point of the same state then gives the current of every transistor terminal on
vdda, read from the extracted core's own devices, and the bench refuses a run whose devices do not
add up to the current at vdda within 5%. The extracted core's devices are named by the extraction
(X12 and so on), so the table gives the schematic device that each one is.

``signoff sim characterisation/lismon_datasheet.toml sleep_branches --corner ff_hot``:

========================================================  ===========
Branch at ff_hot, largest first                           vdda
========================================================  ===========
OTA second-stage switch xmsws, 10/0.3 um (X12, X39)       1.42 nA
track-and-hold inverter xinvert, PMOS on                  1.09 nA
bias enable inverter xinv, PMOS on (X70)                  0.94 nA
OTA enable inverter xinv, PMOS on (X33)                   0.90 nA
bias vbp pull-up xmpu, on (X55)                           0.70 nA
feedback enable_n inverter, PMOS on                       0.51 nA
OTA tail switch xmswt, 1/0.3 um (X29)                     0.18 nA
bias mirror switch xmsp2 (X11)                            0.10 nA
feedback decoder header, 1/1 um                           0.10 nA
track-and-hold delay inverter PMOS, 0.3/0.5 um            0.08 nA
the rest                                                  0.27 nA
**vdda**                                                  **6.29 nA**
========================================================  ===========

By block that is 4.48 nA in lismon_core (OTA 2.57, bias 1.22, the vbp pull-up 0.70), 1.20 nA in
lismon_th and 0.61 nA in lismon_feedback. An inverter whose PMOS is on carries the off current of
its NMOS and the gate leakage of what it drives. The same bench gives 0.28 nA at tt and 0.027 nA at
ss_cold. With vddd 50 mV below vdda (``--at vddd=1.27`` at ff_hot) vdda draws the same 6.29 nA,
because in Sleep the only control high from vddd is preset, which drives NMOS gates alone.

The largest branch before the change was the delay inverter of lismon_th, a kit inv_1 whose input
(track_n) is high in Sleep and Ready, so its 1.12/0.13 um PMOS was off at full supply. It drew
2.78 nA of 8.99 nA at ff_hot in the same bench. That inverter is now a hand-sized pair, a 0.3/0.5
um PMOS and the kit's 0.74/0.13 um NMOS, which leaves the falling edge of track_late unchanged. The
cut is 2.70 nA, against a budget of 25 nA for vdda at ff_hot. The supply bench of the sign-off run
before this change read 9.59 nA in its Ready window at ff_hot. That figure differs from this
bench's because its trim code is 32 and vout holds a sample.

Cf from the step response at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cf was chosen from the wake bench at ss_cold, where rhigh, Cf and the OTA are slowest, on copies
of the cells with only Cf (and where named the counts) changed. The first 0.5 us of the 0.32 V
step at 3 uA is slew-limited, so the small-signal phase margin does not predict the ringing: 3.12
pF still gives 81.4 deg at ss_cold. Settling is counted in the 0.5% band of the final value (3.10
mV), from the release of preset and clamp. The last column is the highest point of vout against the
final value through the 1 ns kick of the hold edge, which the measurement also counts.

``signoff sim signoff/lismon.toml wake --corner ss_cold``:

=======  ======  ===============  ==================  ===============  ============  ============
Cf       Counts  Overshoot        Settled after       Ready margin     At the hold   Through the
                 (of the step)    release                              edge          hold kick
=======  ======  ===============  ==================  ===============  ============  ============
2.60 pF  7, 15   6.3 mV (2.0%)    not in the window   no figure        +5.0 mV       not read
3.04 pF  7, 15   2.0 mV (0.61%)   1.187 us            0.408 us         +1.9 mV       +2.8 mV
3.04 pF  7, 16   2.1 mV (0.66%)   1.187 us            0.100 us         +2.1 mV       +3.1 mV
3.12 pF  7, 16   1.6 mV (0.48%)   1.240 us            0.460 us         +1.5 mV       +2.4 mV
3.20 pF  7, 16   1.0 mV (0.30%)   1.287 us            0.408 us         +0.9 mV       +1.8 mV
3.40 pF  7, 15   none             1.417 us            0.177 us         -1.8 mV       not read
=======  ======  ===============  ==================  ===============  ============  ============

The 2.60 pF and 3.04 pF rows with 7 and 15 cycles ran with the kit inverter as the delay inverter
of lismon_th, the 3.40 pF row and the 3.04 pF row with 16 cycles with a 0.5/1 um PMOS there, and
the 3.12 and 3.20 pF rows with the present 0.3/0.5 um PMOS. The overshoot peaks about 1.6 us after
release and, with 3.04 pF, falls back to the final value about 3 us after release. Cf is 3.12 pF
(cap_cmim of 45.6 by 45.6 um), the fastest settling whose overshoot and hold kick stay inside the
band with at least 0.4 us of ready margin.

Counts and time budget
~~~~~~~~~~~~~~~~~~~~~~

Start is 7 cycles and Settle 18. Start ends when the follower is within the 10 mV of the
start_follower row at ss_cold. The bias is within 5% 0.2075 us after enable there (``signoff sim
signoff/lismon.toml startup --corner ss_cold``), but on the first wake the follower then charges the
hold and ADC capacitors from ground and overshoots vref by 58 mV, and the error falls with a time
constant of about 0.17 us. The counts are parameters of rtl/lismon_seq.sv, and the co-simulated
sequencer of the wake bench uses the same.

Settle is set by full scale at ss_cold, not by the 3 uA of the wake row. A 6 uA step is
slew-limited there (about 0.6 V/us for 1 us), overshoots by 17.6 mV and then falls with Rf Cf
(about 0.36 us at ss_cold). It is inside the 0.5% band (4.71 mV) only
from about 1.62 us after release, while 3 uA is inside from 1.24 us. The held output 2 us after
ready, against the long cycle's final value, from ``signoff sim characterisation/lismon_datasheet.toml
wake_6ua --corner ss_cold`` (the row with 20 cycles on a copy of the present cells):

=======  ===========================  =================  ==============================
Settle   Hold edge after release      Held at 6 uA       Ready margin at 6 uA
=======  ===========================  =================  ==============================
16       1.6 us                       +4.97 mV           none, outside the band
20       2.0 us                       +0.80 mV           0.478 us
=======  ===========================  =================  ==============================

With 16 cycles the wake row at 3 uA gave 2.637 us and 0.460 us of margin at ss_cold, but ready rose
at 6 uA before the output had settled. 20 cycles were chosen first. Once the power-up of the
sequencer's rail was added (next paragraphs), Settle went to 18, which leaves about 0.28 us of
margin at 6 uA at ss_cold by the table (settled 1.62 us after release, ready 1.9 us after it).

From ``signoff sim signoff/lismon.toml wake`` at each corner (3 uA, Start 7 and Settle 20, the
sequencer always powered, before the header switch was added):

========================================  ==========  ==========  ==========
Step                                      tt          ss_cold     ff_hot
========================================  ==========  ==========  ==========
Request to enable (wake synchroniser)     0.237 us    0.237 us    0.237 us
Start, 7 cycles                           0.700 us    0.700 us    0.700 us
Settle and hold, 21 cycles                2.100 us    2.100 us    2.100 us
Settled after release                     1.077 us    1.240 us    0.908 us
wake_us                                   3.037 us    3.037 us    3.037 us
ready_margin_us                           1.016 us    0.860 us    1.182 us
start_follower_mv                         0.363 mV    7.439 mV    1.456 mV
start_headroom_mv                         178.4 mV    168.6 mV    185.1 mV
held_v                                    0.60006 V   0.62146 V   0.57047 V
========================================  ==========  ==========  ==========

With the header switch the sequencer is reset on every wake. The rail rises within about 13 ns of
the request at every corner (design notes, Power gating of the sequencer), but with the wake
synchroniser cleared by the synchronised reset the two synchronisers ran one after the other, which
added 0.201 us and gave 3.238 us with 20 Settle cycles. The wake synchroniser is now cleared by the
sequencer's rst_n itself, so both fill on the same two edges after the rail is up, and Start begins
on the third edge, as it did with the sequencer always powered. With Settle 18 the wake at ss_cold
is 2.838 us with 0.661 us of ready margin and the nonlinearity there is 0.08376% of full scale
(``signoff sim signoff/lismon.toml wake --corner ss_cold`` and ``linearity --corner ss_cold`` at
commit 976ef57, extracted core). The figures of every corner are in the README's results.

Other rows at the corners run, with the 3.12 pF Cf. The loop, noise and start-up rows do not depend
on the counts and were run with Settle 16:

==========================  ==========  ==========  ==========  ================================
Row                         tt          ss_cold     ff_hot      Run
==========================  ==========  ==========  ==========  ================================
phase_margin                88.16 deg   81.43 deg   86.15 deg   loop
start_stability             99.39 deg   102.8 deg   90.13 deg   loop
output_noise                59.4 uV                             noise
bias_startup                            0.2075 us               startup
nonlinearity                0.002777%   0.1325%     0.002983%   linearity
held_output_tt              0.60006 V                           wake
held_error_mean             -0.027 mV                           held, 10 samples
held_error_3sigma           1.950 mV                            held, 10 samples
model_agreement             0.301%      4.25%       0.171%      model
model_ready_margin          1.022 us    0.953 us    1.186 us    model
==========================  ==========  ==========  ==========  ================================

The nonlinearity at ss_cold was 0.003839% in the sign-off run before the change. The settling left
at the hold edge still depends on the step (+1.0 mV at 3 uA and +0.8 mV at 6 uA against
the long cycle's final value), which leaves a third of the limit. The 6 uA wake with 20 cycles
gives 1.007 us of margin at tt and 1.141 us at ff_hot. At ss_cold moved to 70 C (``--at temp=70``)
the 3 uA wake has 1.056 us of margin and the nonlinearity is 0.00446%, so 0 C sets the counts. The model's agreement at ss_cold fell from
0.344% to 4.25%, because the model ends its settling 0.09 us before the transistors, whose
overshoot after the slew it does not reproduce exactly.

The planted Cf fault (tests/faults/cf_without_two_pi.patch, regenerated against the 3.12 pF line)
gives ready_margin_us_model = -2 us at ss_cold on a patched copy with 20 Settle cycles, so
model_ready_margin fails.

The sequenced benches were shortened with the counts: the wake bench's cycle from 9 us to 7 us
and its stop from 33.3 us to 29.3 us, the held bench's stop from 8.5 us to 6.8 us, and the linearity
bench's period from 8.6 us to 6.5 us. The long cycle still counts 120 Settle cycles, so the final
value is read 12 us after release, where the 3 uA output has been still for about 9 us at ss_cold.

Failures met in the loop and the counts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Start of 5 cycles. The follower was 23.3 mV from vref at release at ss_cold (3.04 pF, 5 and 15
cycles), against 10 mV for start_follower. Its overshoot from charging the hold and ADC
capacitors decays with about 0.17 us. Start is now 7 cycles (7.4 mV).

Cf of 2.60 pF. At ss_cold the output overshot by 2% of the step, stood 5.0 mV above final at the
hold edge and never settled into the band, so the wake bench gave no figure. Cf is 3.12 pF.

Hold edge at the overshoot's peak. With 3.04 pF and 16 Settle cycles the hold edge fell 1.6 us after
release, on the peak of the overshoot (+2.1 mV), and the kick of the hold edge took vout for about 1
ns to 3.14 mV, outside the 3.10 mV band, so ready_margin_us fell from 0.408 to 0.100 us. Cf is now
3.12 pF, which lowers the peak to 1.5 mV, and the delay inverter's PMOS has the gate area of the
kit's (0.3/0.5 um). The 0.5/1 um PMOS first tried loaded track_n and raised the kick from 0.91 to
1.09 mV.

Settle of 16 cycles at full scale. The counts were first set from the 3 uA wake alone (7 and 16,
2.637 us and 0.460 us of margin at ss_cold). The linearity bench at ss_cold then gave 0.1711% of
full scale against 0.003839% in the sign-off run before the change, and the 6 uA wake at ss_cold
gave no figure because the held output stood 4.97 mV above final, outside its 4.71 mV band. The
full-scale step is slew-limited and its overshoot decays with Rf Cf. Settle is now 20 cycles. A
larger Cf helps little: 3.20 pF with 16 cycles gave 0.1576%.

Device currents in the sleep bench. The first sum of the vdda terminals came to 5.34 nA against
8.99 nA at vdda. The kit's PSP model reports a PMOS's terminal currents with the sign reversed, and
with drain and source exchanged where the device runs reversed (its sdint is -1), which is the case
for every PMOS whose drawn drain sits on vdda. The bench now reads sdint and swaps the two, and
the sum matches the supply to 0.01 nA.

Supply bench timeline and pacing
--------------------------------

The supply bench is one transient of the whole IP: the extracted lismon_core, the feedback network
and track-and-hold schematics, and lismon_logic (the always-on part, the header and the routed
sequencer as kit cells on its switched rail) at transistor level, with clk at 10 MHz and 2 ns edges
throughout and the currents of vdda and vddd summed. The supplies ramp up from zero in 100 ns with
reset held, so every node starts discharged, the sequencer's rail included. Reset is released at 0.233 us, and the wake request rises about 2.8 us later.
It is held high through Ready and then falls. The post script reads four windows from the logic
waveforms, never from fixed times.

.. list-table::
   :header-rows: 1

   * - Window
     - From
     - To
     - Figures
   * - discharged
     - 1.5 us after reset is released
     - wake rises
     - idischarged_vdda_na, idischarged_vddd_na
   * - active
     - 0.6 us before the hold edge
     - hold edge
     - iactive_ua, iactive_vdda_ua, iactive_vddd_ua
   * - ready
     - 1.5 us after ready rises
     - wake falls
     - iready_vdda_na, iready_vddd_na
   * - after
     - 1.5 us after ready falls
     - end of run
     - iafter_vdda_na, iafter_vddd_na

Every window spans whole clock periods, at least ten in the power-down windows and at least five
in the active one. isleep_na is the highest of the three
power-down windows, and each window's sum is printed as well (idischarged_na, iready_na,
iafter_na). The bias current is read in the active window, and a dead bias gives no figure. A
sequencer rail that is still charged after a wake hides its header's leakage, while a rail
discharged at the start shows the header's leakage at full drain voltage, so the highest window
bounds the rail's steady state from above. The header's pull-down holds the rail at 0 V whenever the
header is open, so the rail reaches its steady state within about 0.1 us of ready and every
power-down window reads it there.

lismon/clock.py writes the supply ramps, the clock, reset and wake sources and the run's length
into build/seq/clock.spice. It fits the wake to the Start and Settle counts that it reads from the
defaults of rtl/lismon_seq.sv. SYNC_CYCLES in that script is the number of clock periods from the
wake edge to Start, rounded up. It is 3, because the rail rises within about 15 ns and both
synchronisers fill on the next two edges. If the timeline does not fit, the post script gives no
figure (next section). mk/seq.mk rebuilds clock.spice when lismon/clock.py or the RTL changes.

Pacing of the time step
~~~~~~~~~~~~~~~~~~~~~~~

The 1 pC charge floor (Supply bench stalls with the sequencer as transistors) leaves the time step
to the corners of the sources. After every corner ngspice cuts the next step to a tenth of the
corner spacing, so the first bench, with a corner every 0.1 ns over 4.5 ns of every clock edge,
took about 190 steps an edge and 430 a period whatever the sequencer did, 51113 time points in
12 us. A 2 us run at ff_hot (reset, wake and the start of Settle) with those corners took 248 s. The
same run with corners every 0.5 ns took 88 s with KLU, and with corners only at the ends of each
edge 36 s. The clock source now carries one of three pacings on each edge.

.. list-table::
   :header-rows: 1

   * - Pacing
     - Corners on each edge
     - Where
   * - fine
     - every 0.1 ns for 4.5 ns, as in the first bench
     - from a period before the wake to four periods after it (the rail's rise, the release of
       reset and isolation, the first Start edge), and the active window with a period before it
   * - rail
     - every 0.5 ns through the whole half period
     - from the hold edge to two periods after ready, while the header opens and the rail falls
   * - medium
     - every 0.25 ns for 4.5 ns
     - the rest of the wake, one period at reset release and two at the wake's fall, where only
       the always-on gates switch
   * - coarse
     - at both ends of the edge
     - the supply ramp, Sleep, and Ready with wake high, where the sequencer's rail is off

The wake's rising edge is combed every 0.1 ns for 4.5 ns and then every 0.5 ns to 60 ns after it,
while the header charges the rail and its decoupling.

A bench source, v(pacing), records the pacing as 0, 0.5 or 1 (1 for rail as well). The post script refuses a run in
which rst_n, wake, enable, preset, track or ready switched in a coarse stretch after reset is
released, or whose active window is not fine throughout. The transient uses KLU. In the 2 us run
it took the same 8719 time points and 24133 iterations as the default solver, in 221 s against
248 s.

Comparison with the first bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both benches were run on the same netlist (the extracted core and cells of commit 3e797cc, the
routed sequencer with Start 10 and Settle 35) with ``signoff sim signoff/lismon.toml supply
--corner ff_hot -j1`` on 2026-12-26, each ngspice run on one thread of the shared 8-core machine.
Wall and user times are from ``/usr/bin/time``. The first bench (commit 3e797cc) ran from 02:57 UTC
at a load average of 3 to 4, the present one (commit 40c34f8) from 03:44 UTC at 4.4 to
5.6, so the present bench had the busier machine. Every figure comes from the extracted core with
the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - First bench
     - Present bench
     - Difference
   * - ibias_ua
     - 1.925
     - 1.925
     - 0
   * - iactive_ua
     - 50.34
     - 50.33
     - -0.02%
   * - iactive_vdda_ua
     - 42.68
     - 42.68
     - 0
   * - iactive_vddd_ua
     - 7.660
     - 7.649
     - -0.14%
   * - isleep_na
     - 413.8
     - 416.6
     - +0.68%
   * - iready_vdda_na
     - 9.591
     - 9.619
     - +0.29%
   * - iready_vddd_na
     - 404.2
     - 407.0
     - +0.69%
   * - iafter_vdda_na
     - 9.196
     - 9.209
     - +0.14%
   * - iafter_vddd_na
     - 372.2
     - 375.5
     - +0.89%
   * - idischarged_vdda_na
     - none
     - 8.490
     -
   * - idischarged_vddd_na
     - none
     - 375.4
     -
   * - time points
     - 51113
     - 18696
     -
   * - wall time
     - 21 min 17 s
     - 8 min 19 s
     - 2.56 times faster
   * - user time
     - 1277 s
     - 499 s
     -

isleep_na is the Ready window in both. The first bench's active window was the second half of Settle
(17 periods) and the present one's is the last 1.1 us (11 periods), over which the first bench's own
waveform gives 7.633 uA on vddd. The present bench reads every figure of the first within 1%,
but it is 2.56 times faster, not the five times aimed at. The fine stretches hold 64% of its
time points (about 440 a period against 110 for medium and 31 for coarse), and the active
window alone needs 11 fine periods. With Start 5 and Settle 15 the medium stretch shortens by 25
periods, which saves about 110 s at ff_hot by the rate measured here (not run).

The same bench ran at the other corners on the same netlist and machine
(``signoff sim signoff/lismon.toml supply --corner tt -j1`` from 03:50 UTC, ``--corner ss_cold``
from 03:36 UTC, both with the sources of commit 40c34f8).

.. list-table::
   :header-rows: 1

   * - Corner
     - Active, vdda
     - Active, vddd
     - Power-down (window)
     - Discharged
     - Wall time
     - User time
   * - tt
     - 22.80 uA
     - 5.747 uA
     - 17.20 nA (ready)
     - 16.00 nA
     - 8 min 32 s
     - 512 s
   * - ss_cold
     - 13.89 uA
     - 5.088 uA
     - 3.028 nA (after)
     - 2.886 nA
     - 9 min 4 s
     - 544 s
   * - ff_hot
     - 42.68 uA
     - 7.649 uA
     - 416.6 nA (ready)
     - 383.9 nA
     - 8 min 19 s
     - 499 s

The first bench read 22.80 and 5.751 uA active at tt and 13.89 and 5.089 uA at ss_cold, and
1.127 plus 15.21 nA and 0.439 plus 1.608 nA asleep on vdda and vddd, in the sign-off run of
commit cefde7a. The present bench reads vddd in Sleep and Ready about 1 to 3 nA
high (next section), which is 6% at tt and about twice the first bench's figure at ss_cold, where
a current of a nanoampere or two is near what the transient resolves.

Failures met in the supply bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Coarse clock edges everywhere. With corners only at the ends of each clock edge the sequence came
out wrong at ff_hot (enable never rose). The fine and medium stretches keep the edges combed
wherever the flops are clocked.

Rising edges alone. Corners every 0.1 ns on the rising edges only gave a wrong sequence as well
(enable fell at 1.95 us and preset never fell), so both edges are combed.

Sources without corners. A smooth clock (a tanh edge, with a pacing capacitor whose charge error
held the step small near each edge) and a comb of XSPICE events every 0.1 ns both stalled with
timestep too small at vref, 1.0 to 1.5 us into the run, once the amplifier was enabled. Corners are
kept.

Sparse corners stall. Corners every 1 ns stalled at 0.35 us at ff_hot. Corners every 0.5 ns ran,
but stalled at the fall of ready (10.95 us, node iin) at ff_hot, so the wake's fall is paced fine.

Medium pacing misreads the dynamic current. Over the same windows of the 2 us run, corners every
0.3 ns and 0.5 ns read the vddd current in Start and Settle 3% to 8% above the 0.1 ns comb. The active
window is therefore paced fine. The wake charge of the model records (lismon/records.py) integrates
vddd over the whole wake, which now includes medium stretches, so it may read a few percent high
(not run).

Coarse edges misread Sleep (open). With corners only at the ends of each edge in Sleep and Ready,
vddd reads 2.8 to 3.3 nA high at ff_hot against the first bench (407.0 against 404.2 nA in Ready)
and 0.9 nA high at tt against its sign-off run. In 1.6 us runs at ss_cold from the discharged start
the Sleep current on vddd over the same periods was 3.56 nA with those edges, 1.52 nA with the first
bench's comb on every edge, whose single periods scatter from 1.05 to 2.04 nA, and 0.98 nA with
corners added every 0.1 ns from 0.8 to 1.5 ns into each coarse edge, where the bench buffer
switches, which decayed smoothly from 1.5 to 0.77 nA. A bench with those corners, four fine periods
after reset release and five after the wake's fall, read 413.7 nA in Ready at ff_hot (404.1 nA on
vddd, every figure within 0.3% of the first bench) in 10 min 11 s (611 s of user time, 2.09 times
faster) and 1.047 nA at ss_cold, but stalled at tt with timestep too small at 5.10 us in Settle
(node vref), in a medium stretch that had run at tt without them. It was not adopted, so the error
stands and overestimates.

Supply ramp at ss_cold. A ramp from zero with corners at its ends only stalled at 38 ns at ss_cold
(node vref). The ramps now have a corner every nanosecond.

Pacing check tripped by the ramp. preset rises with the supplies during the ramp, and the check
rejected the run. It now starts 5 ns before reset is released.

A looser reltol of 1e-3 for the transient saved 6% of the iterations and was not adopted.

Stalls through the power-gated wake. On lismon_logic the bench above stalled with timestep too small
(node vref) at ff_hot four times, each at a place where a node of the logic moves away from a
clock edge. At the wake's rise (3.05 us), while the header charges the rail and its decoupling, the
wake edge is now combed for 60 ns. At a medium falling edge 0.15 us later, as isolation was
released, the first four periods after the wake are now fine. At a medium edge in Start (3.60 us),
medium corners are now every 0.25 ns instead of 0.5 ns. At the rail's fall after ready (5.87 us,
20 ns after ready rose), the two periods after the hold edge are now combed every 0.5 ns through
the whole half period, with 0.1 ns over each clock edge. A comb of 0.5 ns over the clock edge itself
stalled at the edge that raises ready (5.85 us). At the crossing ff_low_hot (ff, 1.08 V, 70 C, outside
CI) the present bench still stops 5 ns into that edge (5.855 us), where its comb steps from 0.1 ns
to 0.5 ns, and that crossing's power-down current is not measured (open, design review, Crossings).

Time-outs under load. In the CI run of commit 7f1d488 the linearity bench took 22 to 23 minutes a
corner and the supply bench 13 to 14, and runs of both at the crossings, started beside CI at nice
15, ran out of the 30 minutes they were allowed. Both benches now allow 60 minutes.

Present bench on the power-gated IP. With those corners the bench ran at every corner on commit
7f1d488 (``signoff sim signoff/lismon.toml supply --corner C -j1``, 05:41 UTC, extracted core, other
blocks schematic, lismon_logic at transistor level, three corners side by side with other runs at
nice 15 on the same machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - Active, vdda and vddd
     - Power-down, vdda and vddd (window)
     - Discharged, vdda and vddd
     - Wall time
   * - tt
     - 22.80 and 5.106 uA
     - 1.039 and 0.436 nA (ready)
     - 0.347 and 0.458 nA
     - 8 min 6 s
   * - ss_cold
     - 13.89 and 4.244 uA
     - 0.383 and 0.079 nA (ready)
     - 0.053 and 0.017 nA
     - 8 min 23 s
   * - ff_hot
     - 42.68 and 7.781 uA
     - 6.923 and 6.724 nA (ready)
     - 5.791 and 6.914 nA
     - 8 min 13 s

The bench is about 2.7 times faster than the first bench's 1325 s at ff_hot in CI, not five times.
The fine and rail stretches that the power-gated wake needs take the time that the shorter wake
and the quiet Sleep and Ready saved. The time of the bench in the CI run is in the README.

Power gating of the sequencer
-----------------------------

The sequencer runs on its own rail, vddd_seq, behind a header of sg13_lv_pmos 8/0.3 um from vddd. The
header closes while wake and rst_n are high and the ready hold is clear, and opens otherwise, so a
wake that falls before ready cuts the rail, which is the abort. The always-on part (lismon_power) is
24 gates of three hand-written kinds on vddd (cells/lismon_power.spice, with the same netlist of
modules in rtl/lismon_power.sv), and holds no flop. While the header is off, a 0.3/0.13 um NMOS
empties the rail, so every wake starts from 0 V, the rail sense never rests at mid-supply and no
charge left on the rail hides the header's leakage. The whole logic at transistor level is
lismon_logic (build/seq/lismon_logic.spice, written by ``make seq`` from cells/lismon_power.spice and
the routed netlist), with the pins of lismon_seq's instance in the supply testbench.

============  ==========================================================================
Signal        Function
============  ==========================================================================
request_n     NAND of wake and rst_n
ready hold    SR latch of two NOR gates, set by the sequencer's ready through its
              isolation gate, cleared while request_n is high, the clear dominant. It is
              the IP's ready pin through two inverters
header_off    Inverse of (request and not hold). Drives the header and the rail pull-down
seq_rst_n     NOR of header_off and the inverted rail sense. The sequencer's reset
seq_clk       clk OR the inverse of seq_rst_n, so the clock stops high while the reset is
              held. clk reaches one NOR gate and nothing else
iso           NAND of seq_rst_n and the sequencer's live output (the second stage of its
              reset synchroniser). Holds enable, clamp and track low and preset high
============  ==========================================================================

Power-up runs in this order: wake rises, the header closes, the rail rises (13.3 ns to 90% at
ss_cold), the rail sense releases seq_rst_n and starts seq_clk, the reset
synchroniser releases on its second edge and raises live, the isolation releases while the
sequencer sits in Sleep, so no output moves, and the wake synchroniser starts Start two edges later.
Power-down is the reverse in one step: header_off rises, which asserts the reset, stops the clock
high and asserts the isolation before the rail falls. In Ready the sequencer's ready sets the hold,
the hold opens the header, and the isolated outputs equal the Ready outputs, so Ready with wake high
draws what Sleep draws. A wake low in Ready clears the hold at once, and the next wake starts from
reset (design review, V4). A reset in Ready clears the hold, and with wake high during power-up
the clear keeps the hold from starting set (design review, P3).

Every gate input that comes from the unpowered sequencer meets a gate whose other input holds it:
the isolation NANDs have iso_n low and the preset NOR has iso high, so neither stack conducts
whatever level the unpowered output sits at. The clock gate is the only always-on gate that clk
reaches. Its output stays low in Sleep and Ready and clk sits next to the output in its PMOS stack,
so its edges charge no node from vddd.

Header and rail
~~~~~~~~~~~~~~~

The figures of this section and the next come from
``signoff sim characterisation/lismon_datasheet.toml power_gating --corner X`` (schematic of
lismon_power, routed sequencer at transistor level, every control loaded by a kit inverter). Its
drop and rail figures were read again from the same runs' waveforms after the window of the drop was
moved to start at live, which is how the script now reads them.

The header leaks 1.70 nA at ff_hot, 44 pA at tt and 1.3 pA at ss_cold with its full supply across
it, against a budget of 3 nA. A header of minimum length with the same leakage would be 0.7 um wide. Ten NMOS
capacitors of 8/5 um decouple the rail. They conduct only while the rail is up. The rail sense
releases the reset with the rail at 0.72 V at ss_cold and 0.76 V at ff_hot, and the rail is full
well before the reset synchroniser's first edge.

==================================================  ========  ========  ========
Figure                                              tt        ss_cold   ff_hot
==================================================  ========  ========  ========
Rail rise, header on to 90% of the supply           11.3 ns   13.3 ns   10.3 ns
Rail at the release of the reset                    0.73 V    0.72 V    0.76 V
Charge into the rail at power-up                    5.85 pC   4.78 pC   7.08 pC
The same over the supply                            4.88 pF   4.42 pF   5.36 pF
Rail current while the sequencer runs, mean         5.77 uA   4.95 uA   8.46 uA
Header current while it runs, peak                  115 uA    85 uA     150 uA
Rail drop while it runs, mean                       15.7 mV   12.0 mV   19.7 mV
Rail drop while it runs, deepest (at a clock edge)  70.0 mV   60.5 mV   82.3 mV
Wake edge to live                                   135.1 ns  135.8 ns  134.8 ns
Isolated controls, largest excursion                2.4 mV    1.7 mV    2.7 mV
Always-on gates, Sleep, clk low                     0.384 nA  0.047 nA  5.162 nA
Always-on gates, Sleep, clk high                    0.382 nA  0.047 nA  5.088 nA
Always-on gates, Ready with wake high, clk running  0.168 nA  0.031 nA  5.243 nA
Header, Sleep and Ready                             0.044 nA  0.001 nA  1.699 nA
==================================================  ========  ========  ========

At ss_cold the rail stays above 1.02 V at the clock edges. The kit's Liberty has no corner below
1.08 V, so the flops' timing at that level is not checked by the flow. The transistor-level run
gives the expected sequence with ready at the expected edge.

Always-on gates
~~~~~~~~~~~~~~~

Every always-on gate has PMOS of 0.3/0.3 um and pairs of stacked NMOS of 0.3/0.13 um. The table
gives each gate's current from vddd at ff_hot, in Sleep by operating point with clk low and with clk
high, and in Ready with wake high as the mean over the last 0.2 us of a 0.5 us run that starts with
the hold set and clk running.

=============  ===========  ===========  ===========
Gate           Sleep, clk   Sleep, clk   Ready,
               low (pA)     high (pA)    wake high
                                         (pA)
=============  ===========  ===========  ===========
request_gate   532.3        532.3        290.5
hold_gate      70.1         70.1         517.5
hold_keep      322.9        322.9        182.2
on_gate        182.2        182.2        143.5
header_gate    300.1        300.1        300.1
rail_sense     209.2        209.2        209.1
run_gate       70.1         70.1         69.8
run_invert     210.2        209.2        217.2
clock_gate     143.5        70.0         170.0
clock_drive    249.7        249.7        172.9
iso_gate       345.2        345.2        344.1
iso_invert     145.2        145.2        145.2
enable_gate    247.9        247.9        247.9
enable_drive   145.2        145.2        145.2
clamp_gate     247.9        247.9        247.9
clamp_drive    145.2        145.2        145.2
track_gate     247.9        247.9        247.9
track_drive    145.2        145.2        145.2
ready_gate     247.9        247.9        247.9
ready_drive    145.2        145.2        145.2
preset_gate    143.5        143.5        143.4
preset_drive   309.8        309.8        309.7
ready_invert   210.6        210.6        145.3
ready_out      145.2        145.2        309.8
all gates      5162         5088         5243
header         1699         1699         1699
=============  ===========  ===========  ===========

With clk running, Sleep reads 5.14 nA over one whole clock period at ff_hot, so the clock's edges on
the clock gate cost nothing measurable. A gate whose output is high leaks through its on PMOS gate as much as
through its off NMOS stack, so the NAND gates with both PMOS on (request_gate in Sleep, iso_gate)
and the NOR gates with both PMOS on (hold_keep in Sleep, hold_gate in Ready) lead the table. The
always-on gates come to 5.24 nA at most against their budget of 5 nA, and with the header to 6.94 nA
against 8 nA.

The transient of the same runs aborts one wake in Start and one while the rail rises, then runs a
whole wake to ready. While the isolation is asserted (from 10 ns after it rises, so that an output
that was legitimately high has fallen) enable, clamp and track stay near ground, preset near the
supply and ready low until the whole wake's ready, within the largest excursion of the table above.

Testbenches
~~~~~~~~~~~

The sequencer testbench (``python3 tb/sequencer.py``) runs the always-on modules and the sequencer
with a model of the rail (tb/lismon_gated.sv). The rail rises 10 to 80 ns after the header closes
and falls 2 to 200 ns after it opens, both drawn at random for every wake. The sequencer's cells
work from half the rise, the rail sense sees the rail at its end, and while the rail is down every
flop of the sequencer is set to x and every input and output of it reads x. The counts are the RTL's
defaults. Besides the checks of the sequencer clock gate, the testbench checks that:

- the reset is released only with the rail up and every flop in its reset state (463 releases, 445 rail rises),
- no output is unknown, and enable, preset, clamp and track sit at their Sleep values, whenever
  the isolation is asserted, sampled 10 ps after any change,
- the release of the isolation changes no output,
- ready is low whenever wake or rst_n is low, and rises only with the sequencer's ready,
- a reset in Ready with wake high clears ready,
- the sequencer's clock rises only with clk while the reset is released, and stays still while the
  rail is off,
- wakes abort while the rail rises (14 in the run) and while the reset synchroniser runs (70).

It counts no failure. The reset test holds rst_n low with wake high from time 0 and counts no
unknown output. Three slips were tried on copies of the always-on module: preset isolated by a NAND
with iso_n (17119 failures), the hold's clear removed (50460 failures, 228 unknown outputs) and the
reset released by the header alone without the rail sense (33533 failures, 865 unknown outputs in
the reset test). The last is the planted fault tests/faults/reset_before_rail.patch.

Wake through the header
~~~~~~~~~~~~~~~~~~~~~~~

The wake testbench keeps the sequencer in d_cosim and runs lismon_power at transistor level on vddd:
the co-simulated sequencer takes seq_clk and seq_rst_n from it, and its outputs reach the isolation
through kit buffers on vddd_seq, so they fall to 0 V with the rail. The rail carries the header's own
wiring and decoupling and a 0.95 pF load for the routed cells and wires. That is the charge the
routed netlist took through the header as its rail rose at ff_hot, in the power gating
characterisation before the decoupling was added (1.32 pC, 1.0 pF over the supply), less the 50 fF
of rail wiring counted in lismon_power. The receiver's controls come from the always-on gates, and the testbench's ADC switch
reads them, ready included, through a bridge. A co-simulation that never runs is caught by live, which
must rise during the run.

With the product counts of 10 and 35 cycles, ``signoff sim signoff/lismon.toml wake --corner X``
(extracted core, schematic feedback network and track-and-hold, always-on part and header as
schematic) gives the following. The power-up adds 0.201 us at both corners, the two edges of the
reset synchroniser, to the 4.837 us of the sign-off run of commit cefde7a with the sequencer always
powered.

=========  ========  ===============  ========  ==========
Corner     wake_us   ready_margin_us  settle_us  held_v
=========  ========  ===============  ========  ==========
tt         5.038     1.982            3.055     0.59995 V
ss_cold    5.038     1.762            3.276     0.62045 V
=========  ========  ===============  ========  ==========

With Start 7 and Settle 18, Cf of 3.12 pF and the two synchronisers filling together (Counts and time
budget), the wake bench of the sign-off run of commit 7f1d488 gives the following (extracted core,
other blocks and the always-on part schematic, sequencer in d_cosim).

=========  ========  ===============  ========  ==========
Corner     wake_us   ready_margin_us  settle_us  held_v
=========  ========  ===============  ========  ==========
tt         2.838     0.8163           2.021     0.60015 V
ss_cold    2.838     0.6607           2.178     0.62191 V
ff_hot     2.837     0.9829           1.854     0.57047 V
=========  ========  ===============  ========  ==========

The request falls 33 ns before a rising clk edge in this bench. A request just after an edge waits
up to one more period, so the wake time is at most about 2.93 us at every corner (the hand bound of
the design review of the power-gated sequencer).

Design failures met in the power gating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gate leakage of long PMOS. The first always-on gates had PMOS of 1/0.5 um, chosen for their off
current (0.17 nA each at ff_hot). Together they drew 10.2 nA at ff_hot in Sleep, because an on PMOS
of 0.5 um² of gate leaks about 0.5 nA through its gate oxide, and most gates hold one or two PMOS
on. PMOS of 0.3/0.3 um and NMOS of 0.3/0.13 um took the gates to 5.2 nA.

Rail dips at the clock edges. With the rail's own 1 pF the routed sequencer dipped the rail by 312
mV at ff_hot. The rail now carries about 6 pF of NMOS capacitors, which cost nothing in Sleep and
Ready because the rail is then at 0 V.

Operating point of the decoupled rail. With the NMOS capacitors the operating point at ss_cold
went through every stepping method without converging. A nodeset of the rail at 0 V, where the
open header leaves it, lets it converge at once.

Timestep too small on the rail. The transient of the routed sequencer behind the header stopped
with timestep too small at vddd_seq 5 ns after the wake edge at ss_cold, while the rail rose. The
characterisation takes the supply testbench's remedy (1 pC charge floor and sources with a corner
every 0.1 ns), and the wake source keeps its corners for 60 ns after each edge, because the rail
rises after the edge and not on it.

Timestep too small as the rail falls after ready. With the rail's decoupling, the transient at
ss_cold stopped again with timestep too small at vddd_seq as the header opened after ready, where no
source corner forces small steps. The characterisation now ends its transient as ready rises and
reads Ready in a run of its own that starts with the hold set. The rail's fall is still shown by the
two aborts of the same transient.

Amplifier at the slow corner
----------------------------

The bias resistor is now rppd, Cc and Rc are sized at ss_cold, the PMOS bias units are twice as
wide, and Cf is 2.2 pF. The 6 uA step at ss_cold settles 0.95 us before ready, against 0.28 us
before, and the residue at the hold edge at 3 uA is 0.05 mV at ss_cold against 1.53 mV. No count
of the sequencer changed (Start 7, Settle 18), so the wake is still 2.838 us. The output stage still
slews at 6 uA at ss_cold: the condition on its current (below) is not met, and the pull-up that was
tried is not in the present design.

Every figure below names its run. "Extracted" means lismon_core simulated from build/gds with
lismon_feedback and lismon_th as schematics, which is what every bench of signoff/lismon.toml does.
"Scratch" means a deck outside the repository on the schematic cells with ideal Rf, Cf, photodiode,
hold and ADC capacitors, used only to choose sizes.

Changes
~~~~~~~

=================  =============================  =============================  ==============================================
Device             Before                         Now                            Reason
=================  =============================  =============================  ==============================================
Rbias              rhigh 0.5/19 um, 56 kOhm       8 x rppd 0.5/14.85 um in       rppd spreads 0.9 to 1.1 (rhigh 0.75 to 1.25)
                                                  series, 62 kOhm                and has +170 ppm/K against -2300 ppm/K
PMOS bias unit     2/0.5 um a uA                  4/0.5 um a uA (xmp1, xmp2,     Output headroom at 0.95 V at ss_cold (L3)
                                                  xmtail, xmsrc)
Cc                 23 x 23 um cmim, 0.8 pF        17.5 x 17.5 um cmim, 0.46 pF   6 MHz at ss_cold with Cc = gm1/(2 pi UGB) set
                                                                                 there (S1, L2)
Rc                 rhigh 0.5/26 um, 77 kOhm       rhigh 0.5/25 um, 74 kOhm       Phase-margin formula with gm2 at 6 uA at
                                                                                 ss_cold
Cf                 45.6 x 45.6 um cmim, 3.12 pF   38.3 x 38.3 um cmim, 2.2 pF    With a fast amplifier Rf Cf sets the settling
=================  =============================  =============================  ==============================================

Bias from rppd
~~~~~~~~~~~~~~

The beta multiplier gives I = n VT ln(K) / Rbias and gm = ln(K) / Rbias in weak inversion, so gm1
and the UGB at a fixed Cc spread with the resistor alone, while the currents spread with the
resistor and with VT. With rhigh the bias ran 0.571, 0.928 and 1.732 uA at ss_cold, tt and ff_hot
(0.62 and 1.87 of typical), and with rppd it runs 0.710, 0.942 and 1.285 uA (0.75 and 1.36). These
are the drain currents of xmp1 from the scratch operating point at 6 uA out. The lower spread at
ss_cold than the hand estimate of 0.83 comes from VT at 0 C (0.91 of its value at 27 C) and the
ss transistors. gm1 is 19.2, 22.9 and 26.8 uS (0.84, 1 and 1.17 of typical).

Eight straight segments of rppd replace the single rhigh, because 62 kOhm of rppd at 0.5 um is
about 120 um long, and no segment is bent. Their heads add about 1.1 kOhm, which is in the value.

The architecture's sentence that the bias resistor is rhigh like Rf, so that gm follows Rf over
temperature, no longer holds. With the trim at 27 C, Rf still falls by about 10% at 70 C and rises
by about 6% at 0 C, while gm now moves with rppd and VT only. The phase margin is lowest at ff_hot
(62.41 deg at 6 uA, below), and it fell at every corner, since Cc, Rc and Cf are all smaller. The
sentence should say that the bias resistor is rppd, so that the amplifier's currents spread 0.75 to
1.36 of typical over the corners where rhigh gave 0.62 to 1.87, and that the slow corner keeps the
speed its full-scale step needs.

Cc and Rc
~~~~~~~~~

Cc follows Design and Comparative analysis of a Two-Stage Ultra-Low-Power Subthreshold Operational
Amplifier in 180nm, 90nm, and 45nm technology, Section II.C, equation 5, set at ss_cold: gm1 =
19.2 uS there gives 0.51 pF for 6.0 MHz, which is 0.46 pF of cap_cmim drawn because cap_wcs is
1.1 times typical. The first stage then slews at I_tail/Cc = 1.39 uA / 0.51 pF = 2.7 V/us at
ss_cold, against 1.12 uA / 0.88 pF = 1.27 V/us before.

Rc follows equation 6 of the same section with gm2 = 183 uS (xmcs at 6 uA out at ss_cold, scratch
operating point), C1 = 110 fF, CL = 6.3 pF and 60 deg: 100 kOhm at ss_cold. rhigh at wcs and 0 C is
1.33 times typical, so 74 kOhm (0.5/25 um) is drawn.

Output headroom
~~~~~~~~~~~~~~~

The loop gain at DC is the amplifier's open-loop gain, since the photodiode is a current source.
At 6.5 uA out (0.95 V with Rf of 100 kOhm) at ss_cold the source and its switch keep 0.13 V, and
the source's output conductance rises near the edge of saturation.

=====================================================  ===============  ===============
Open-loop gain at 0.95 V, ss_cold                      Schematic        Extracted
=====================================================  ===============  ===============
2 um units (the design before)                         58.4 dB          58.6 dB
2 um units with the rppd bias, Cc and Rc of the present design   59.3 dB
4 um units (present design)                                  60.8 dB          61.0 dB
=====================================================  ===============  ===============

Scratch operating point and AC runs of the open-loop OTA (inp at 0.30 V, inn held by a 1 GOhm and
1 F servo, out loaded by the hold capacitor, the ADC's 1 kOhm and 2 pF, Rf and Cf into 5 pF, and
the photocurrent). The extracted column uses the core netlist that ``signoff run
signoff/lismon_core.toml`` wrote. Doubling the width of every unit keeps the mirror ratios, and
the supply bench at tt reads 28.16 uA active against 27.9 uA before.

Cf
~~

With the amplifier fast, the closed loop becomes nearly first order and Rf Cf sets the settling:
0.5% takes about 5.3 Rf Cf, 1.95 us at ss_cold with 3.12 pF, longer than Settle. The design before
used the slow amplifier's overshoot to place the hold edge, which a faster amplifier removes.
Scratch step runs at ss_cold (release 0.8 us, Rf 107 kOhm as trimmed there, Cf at cap_wcs, the
rppd bias with Cc 0.46 pF, Rc 70 kOhm and 2 um units) gave the time after release at which out
enters and stays within 4.7 mV of final at 6 uA:

=========  ===============  ================  =========================
Cf         Settled, 6 uA    Peak over final   Residue at 1.8 us, 3 uA
=========  ===============  ================  =========================
3.12 pF    1.63 us          0                 not run
2.6 pF     1.26 us          0                 not run
2.2 pF     0.90 us          0.1 mV            0.04 mV
2.0 pF     0.67 us          2.9 mV            0.01 mV
=========  ===============  ================  =========================

2.2 pF is drawn. In the extracted wake at 6 uA at ss_cold, slewing adds an overshoot that the ideal
scratch deck does not show (below). The phase margin stays above 60 deg at every corner. Settle
keeps 18 cycles: the margins would allow fewer, but the 6 uA overshoot and the mismatch samples
were not yet run with a shorter count.

The output stage
~~~~~~~~~~~~~~~~

The output stage is asked to source 6 uA plus 1.5 times the load's share of the loop's ramp. With
2.2 pF (2.42 pF at cap_wcs) the ramp at 6 uA at ss_cold is 2.48 V/us, and about 4.8 pF of hold,
ADC, Cc and wiring make the load's share 11.9 uA, so 1.0 times asks 17.9 uA and 1.5 times 23.9 uA.
The class-A source gives 12.9 uA at ss_cold (scratch operating point), up from 10.6 uA. The
condition is not met. In the extracted wake at 6 uA at ss_cold ota_out ramps at about 1.2 V/us,
iin leaves vref by 58.4 mV, and out overshoots to 0.983 V (41.5 mV over final) 0.70 us after
release, then settles within 4.7 mV by about 0.95 us after release, 0.95 us before ready.

Ways tried
~~~~~~~~~~

Every row is a scratch step run at ss_cold, 6 uA, Cf 2.2 pF unless named, time after release at
which out stays within 4.7 mV of final.

========================================================  ==============  ==========================
Way                                                       Settled         Note
========================================================  ==============  ==========================
Design before, Cf 3.12 pF                                 1.33 us         Overshoot 1.2 mV
rppd bias only, Cf 3.12 pF                                1.42 us         Faster amplifier, no
                                                                          overshoot to shorten it
rppd bias, Cc 0.46 pF, Rc 70 kOhm, Cf 3.12 pF             1.63 us         Rf Cf bound
The same, Cf 2.2 pF                                       0.90 us         Present design, with Rc 74 kOhm
                                                                          and 4 um units
The same, 22 source units (1.8 uA more at tt)             0.89 us         Not worth the current
Present design with a pull-up on ota_out (below)                0.79 us         Fires late, not taken
========================================================  ==============  ==========================

The pull-up was 20 more source units behind a PMOS switch whose gate is pulled low while a
one-finger copy of xmcs (5/1 um, gate on first) carries less than an eighth of a bias unit. At rest
the detector draws that eighth (about 0.1 uA) and the switch is off, so the idle cost is small and
the gain at 0.95 V at ss_cold stays 60.8 dB. Fully on it would bring the source to about 25.8 uA
at ss_cold, 1.5 times the share. It did not help much because the detector node charges from its
0.1 uA reference: the switch's gate reached its lowest 0.38 us after release and was off again
0.42 us after release, and the booster also switched on while the bias started in Start. A 1/1 um
copy of xmcs instead (a twentieth) sat at its threshold at 6 uA at ss_cold and left the loop ringing, because a narrow device carries less than
its share. A faster detector (more reference current, so more idle current) is the next step for
the output-stage condition.

Before and after
~~~~~~~~~~~~~~~~

Bias, tail and UGB come from scratch operating point and AC runs on the schematic (bias and
tail) and on the extracted core (UGB) at 6 uA out. The UGB is where the open-loop gain with the real
load crosses 0 dB. It includes the Rc zero, so it is above gm1/(2 pi Cc). The step figures come from
the extracted wake runs below: iin excursion is the largest distance of iin from vref between release and the
hold edge, residue is vout averaged over 60 to 10 ns before the hold edge against the long cycle's
final value, and the ready margin is the ready_margin_us that the bench prints (the worse of its two
product cycles). The other figures are those of the first cycle, with the ADC kept, and the second
agrees within 0.01 mV of residue and 1 mV of excursion. The scratch script that reads wake.raw is
kept outside the repository.

Before (commit f960dff, built in a copy of that commit):

=========================  ==========  ==========  ==========
Figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
Bias current               0.928 uA    0.571 uA    1.732 uA
Tail current               1.869 uA    1.121 uA    3.543 uA
UGB, extracted             6.92 MHz    3.80 MHz    9.78 MHz
Largest iin - vref, 6 uA   48.5 mV     74.4 mV     36.0 mV
Residue at hold, 3 uA      0.221 mV    1.527 mV    -0.007 mV
Ready margin, 6 uA         0.807 us    0.278 us    0.941 us
Ready margin, 3 uA         0.816 us    0.661 us    0.983 us
Peak of out, 6 uA          0.901 V     0.959 V     0.842 V
=========================  ==========  ==========  ==========

After (present design):

=========================  ==========  ==========  ==========
Figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
Bias current               0.942 uA    0.710 uA    1.285 uA
Tail current               1.899 uA    1.394 uA    2.644 uA
UGB, extracted             7.22 MHz    6.24 MHz    7.14 MHz
Largest iin - vref, 6 uA   47.5 mV     58.4 mV     44.0 mV
Residue at hold, 3 uA      0.002 mV    0.049 mV    0.000 mV
Ready margin, 6 uA         1.224 us    0.950 us    1.413 us
Ready margin, 3 uA         1.206 us    1.089 us    1.381 us
Peak of out, 6 uA          0.901 V     0.983 V     0.844 V
=========================  ==========  ==========  ==========

The wake runs are ``signoff sim signoff/lismon.toml wake --corner C --out build/runs/NAME_wake3_C
-j1`` and ``signoff sim characterisation/lismon_datasheet.toml wake_6ua --corner C --out
build/runs/NAME_wake6_C -j1`` with NAME base or new. The "before" runs ran in a copy of commit
f960dff with its own build/gds. The ibias_ua that the wake bench prints is not used here (see Finds).

Loop bench, extracted, ``signoff sim signoff/lismon.toml loop --corner C``:

=================================  ==========  ==========  ==========
Phase margin                       tt          ss_cold     ff_hot
=================================  ==========  ==========  ==========
Before, 0 / 3 / 6 uA               93.33 /     94.94 /     88.73 /
                                   91.37 /     91.34 /     87.66 /
                                   88.16 deg   81.43 deg   86.15 deg
Before, start follower             99.39 deg   102.8 deg   90.13 deg
After, 0 / 3 / 6 uA                75.63 /     82.43 /     65.94 /
                                   73.64 /     80.13 /     64.40 /
                                   70.30 deg   72.99 deg   62.41 deg
After, start follower              78.98 deg   81.74 deg   69.72 deg
=================================  ==========  ==========  ==========

Supply bench at tt, extracted, ``signoff sim signoff/lismon.toml supply --corner tt``: 28.16 uA
active (vdda 23.05, vddd 5.106) against 27.9 uA before, 2.02 nA asleep.

Mismatch at 6 uA, ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim characterisation/lismon_datasheet.toml wake_6ua --corner ss_cold --samples 10 --out
build/runs/wake6_ss_cold_mismatch10 -j2``, extracted core, run from 2026-12-26 12:28 UTC on the
cells and the trim of the sign-off run. An earlier run on the same cells with the trim on the old
cycle gave the same codes and figures. Nine samples gave their figures, and
every one settles before ready with at least 0.921 us of margin. Sample 7 stopped with "timestep too
small" at 24.55 us at node xdut.xfb.coarse5_2, in the long cycle 8.1 us after its release and after
both product cycles, so the bench gave no figure for it (the run reports 1 of 10 runs failed). Its
figures below are read from its wake.raw by the scratch script against the long cycle's tracked
value over its last 0.45 us before the stop, which moved by 0.2 nV in that window. The design before had
the same kind of stop in its sample 5 at 18.75 us.

======  ===========  ============  ============  ===============  ===========
Sample  Trim code    Final         Ready margin  iin - vref       Peak of out
======  ===========  ============  ============  ===============  ===========
1       7            0.94323 V     1.038 us      56.6 mV          0.9658 V
2       5            0.93739 V     1.204 us      51.5 mV          0.9375 V
3       5            0.93461 V     1.028 us      54.1 mV          0.9531 V
4       6            0.93672 V     0.921 us      58.8 mV          0.9927 V
5       6            0.93915 V     0.959 us      59.8 mV          0.9631 V
6       6            0.93738 V     1.009 us      56.0 mV          0.9590 V
7       6            0.93718 V     1.079 us      54.1 mV          0.9555 V
8       6            0.94590 V     1.138 us      51.7 mV          0.9460 V
9       6            0.94250 V     1.047 us      53.8 mV          0.9620 V
10      7            0.94177 V     0.993 us      56.8 mV          0.9705 V
======  ===========  ============  ============  ===============  ===========

The residue at the hold edge is within 0.33 mV in every sample (sample 4, -0.325 mV). The peak of
out reaches 0.993 V in sample 4, 87 mV below the 1.08 V supply, while the source is briefly out of
saturation. The design before held two of eight samples outside the band in the same bench (design
review S3).

Layout of the faster core
~~~~~~~~~~~~~~~~~~~~~~~~~

layout/lismon_core.py draws the new devices with the same rows and matching. The eight rppd
segments stand side by side in the bias row between xms1 and xms2, joined by Metal1 at alternate
ends, with source2 and rbottom taken down to their tracks from the two outer ends. Being 15.5 um
tall they make the bias row taller, so the core grows from 98.6 x 47.8 um (4709 um2) to 94.6 x
59.4 um (5619.5 um2). The wider units stay in their row in the same order, and the smaller Miller
capacitor moves with the row ends. The mirror load is still A B B A between dummies, the pair A B
B A in its own well, and every net is drawn by its own function.

``signoff run signoff/lismon_core.toml`` on the present design: SIGNOFF PASS, DRC clean, LVS match,
core_bias_startup 0.2656 us, the planted fault pair_well_on_vdda caught by LVS.
``python3 -m lismon.rules build/gds/lismon_core.gds`` gives 0 violations. The two fault patches on
the core (startup_gate_on_vbp, pair_well_on_vdda) apply with ``patch -p1`` at the new line
numbers, with the same slips and headers.

Wiring capacitance from build/signoff/lismon_core/netlists/lismon_core.spice, total (to vssa, to
other nets), computed as in the design notes' table. The "before" column is a ``signoff run
signoff/lismon_core.toml --only pex,lvs,drc`` in the copy of commit f960dff.

=======  ==============================  ==============================
Net      Before                          Present design
=======  ==============================  ==============================
first    18.1 fF (11.5, 6.7)             18.1 fF (11.5, 6.7)
mirror   19.6 fF (16.8, 2.7)             19.6 fF (16.8, 2.7)
out      34.8 fF (11.0, 23.8)            35.9 fF (8.5, 27.4)
ccmid    5.8 fF (3.6, 2.2)               4.2 fF (2.8, 1.4)
tail     16.7 fF (0.9, 15.7)             17.1 fF (0.9, 16.2)
vbp      46.1 fF (11.9, 34.2)            49.3 fF (12.7, 36.6)
vbn      44.4 fF (20.6, 23.8)            50.4 fF (26.9, 23.5)
source2  16.5 fF (3.3, 13.2)             16.8 fF (3.4, 13.4)
all      247.9 fF                        282.1 fF
=======  ==============================  ==============================

vbn and vbp gain 6 and 3 fF from the longer risers over the taller bias row, and out 1 fF from the
wider xmsrc units. first and mirror do not change.

Design failures met at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Overshoot used as settling. With the slow amplifier the 3.12 pF Cf was chosen so that the hold
edge fell on the overshoot's peak at ss_cold. Once the amplifier was fast the loop became nearly
first order, Rf Cf set the settling, and 3.12 pF needed 1.63 us after release at 6 uA in the
scratch step run. Cf was cut to 2.2 pF (0.90 us).

A late slew booster. The pull-up tried on ota_out was switched by a detector fed from a tenth of a
bias unit, so its gate reached its lowest 0.38 us after release, when the step was mostly over,
and it also fired while the bias started in Start. A narrower detector sat at its threshold at
6 uA at ss_cold and left the loop ringing. Neither was kept (Ways tried).

Timestep too small late in a mismatch sample. Sample 7 of the 6 uA wake at ss_cold stopped with
timestep too small at xfb.coarse5_2, 8.1 us into the long cycle after both product cycles had been
measured, so the bench gave no figure for that sample. Its margin, read from its raw file against
the long cycle's tracked value, is 1.079 us. The design before had a stop of the same kind in its
sample 5. No remedy is in place, and the sample is counted as a run without a figure.

Production trim on the product's cycle
--------------------------------------

The trim's cycle, its drivers and its search are described under Trim. Every product cycle that a
bench runs without the sequencer now comes from lismon/cycle.py, which reads START_CYCLES and
SETTLE_CYCLES from rtl/lismon_seq.sv and the long count from tb/lismon_seq_cosim.sv. ``python3 -m
lismon.cycle write`` writes the cycle block of benches/trim_static.control, and ``python3 -m
lismon.cycle check`` and tests/test_cycle.py fail when that block, the clock period of
benches/sequenced.spice or a bench's own release, hold or ready edge differs from the RTL's counts.
The trim refuses to run on a stale block.

ngspice drops a variable in a tran or meas line of an included control file, and the plain decks
include trim_static.control, so the cycle block defines the trial's tran and meas as aliases with
their times written out.

The wake bench runs, after its three cycles at 3 uA, a product cycle at 6 uA with the ADC kept and a
cycle with the long count at 6 uA, whose tracked output before the hold edge is the final value.
The photocurrent changes in Sleep, 0.2 us after wake has fallen. Row ready_after_settling_6ua
(at least 0.4 us at every corner) reads it, and the bench prints the settling residue, the tracked
output 60 to 10 ns before the hold edge less the final value, at 3 uA and at 6 uA. The linearity
bench, which sets CI's wall time, was left alone. The wake bench grew from 29.3 us to 52.1 us of
simulated time (317 s to 535 s at tt with other runs beside it). ``make mismatch`` runs the wake
bench without its full-scale cycles (wake_3ua of the datasheet configuration), and prints each
sample's trim code, the trim's held output, the wake's held output and their difference.

Runs that stopped
-----------------

Supply bench at the crossing ff_low_hot. The run stopped with timestep too small at 5.855 us
(node vref), 4.75 ns after the start of the clock edge that raises ready. At 1.08 V the ready hold
opens the header and resets four of the sequencer's flops 4.7 ns after that edge, while the clock
source held a corner every 0.1 ns only for the first 4.5 ns of an edge and every 0.5 ns after it,
and the bench runs without ngspice's charge truncation test. The step grew to 128 ps while the
flops' internal nodes moved at up to 1.2 V/ns, and the next step found no solution. At ff_hot the
same events lie inside the fine 4.5 ns, and at the slow corners nothing switches as fast. The first
rising clock edge after the hold edge now keeps its 0.1 ns corners for 8 ns (READY_EDGE in
lismon/clock.py), 28 corners more in the 12 us bench. On the same netlists every supply figure at
tt and ff_hot stayed within 0.09% of the bench before, and the bench gained about 0.7% of time
points.

Model records at ss_cold. The model's 61 wakes stopped with timestep too small at 386.854 us, in
the 60th wake, about 4.5 ns after the clock edge that raises ready, where the sequencer's outputs
ramp through their bridges and the buffers and always-on gates that carry them switch. Nothing in
the deck set a corner inside that edge, so the step had grown to 0.37 ns. Loading the model's
control pins with the transistor receiver's pin capacitance only moved the stop to the 17th wake
and was not kept. lismon/records.py now adds a pacing source with a corner every 0.1 ns for 10 ns
from that edge in every wake, found from the clock source and the RTL's counts. The model and the
solver options are unchanged, and the records at tt and ff_hot made again this way agree with the
earlier ones (end-point nonlinearity 0.003524% against 0.003525% at tt on the earlier design).

The Verilog-A receiver draws nothing at its control pins, so in the model's decks the always-on
drivers kick enable above vddd and preset below ground for a fraction of a nanosecond at each
edge. No record figure changes with it.

Loop over loads at ss_cold. The characterisation run of the loop gain over the ADC load
(``signoff sim characterisation/lismon_datasheet.toml loop_load --corner ss_cold``, 2026-12-26 13:02
UTC) stopped with timestep too small in the operating point at 4.5 uA, with each of the three ADC
loads, while 0, 1.5, 3 and 6 uA converged. ngspice voids a run on such an error, so that corner of
the datasheet's table has no figure. The sign-off loop bench at 0, 3 and 6 uA at ss_cold is not
affected (72.99 deg). No remedy was tried; the operating point at 4.5 uA needs a start other than
the default stepping.

Planted Cf slip and CI time
---------------------------

The planted Cf slip (Cf sized without the 2 pi, 13.8 pF for the 2.2 pF cell) used to fail the
model's ready margin, so the faults stage ran the whole model bench, with its transistor wake, at
every corner. The same slip now fails held_error_mean: the held output is still settling at the
hold edge, the trim runs out of codes at 63, and the held output at 3 uA is 45.9 mV short of
0.600 V (held bench on a patched copy, 2 samples at tt). Each held sample is a trim and one
6.8 us wake. The model bench on the same patched copy at tt gives a model ready margin of -2 us,
so the slip still moves the model's figure, which CI no longer runs on the fault.

In ``bash .ci/run`` on a clean clone of commit ca5faed, with nothing else running on the 8-core
machine, the planted faults took 374 s (493 s with the Cf slip on the model bench before), and
the Cf slip was caught at -45.42 mV over the 10 samples. The whole run took 23 min 1 s and 7804 s
of user CPU time, against the 20 minutes aimed at. The spec stage took 908 s (602 s before). It is
bound by CPU rather than by its longest bench: the linearity bench takes about 12 minutes a corner,
the wake bench, now 52.1 us of simulated time with its full-scale cycles, about 7 minutes, and the
model bench, which runs the transistor wake again beside the model, about 6 minutes. CI time was
not brought within 20 minutes.
