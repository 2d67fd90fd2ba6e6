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

The supply bench runs the synthesised sequencer (16 flops and 51 other cells of the typical
Liberty, with estimated wire loads) at transistor level beside the receiver, with clk at 10 MHz and
2 ns edges throughout. Only the ff_hot run has figures so far (``signoff sim signoff/lismon.toml
supply --corner ff_hot``, schematic, sequencer as kit cells at transistor level). The tt and
ss_cold runs stop before the first window (see the next note).

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot
     - vdda
     - vddd (sequencer)
     - Sum
   * - Settle, amplifier on
     - 42.67 uA
     - 6.641 uA
     - 49.31 uA
   * - Ready, wake held high
     - 40.72 nA
     - 369.6 nA
     - 410.3 nA
   * - Sleep after the wake
     - 40.46 nA
     - 344.6 nA
     - 385.1 nA

The power-down current at ff_hot is the Ready figure, 410.3 nA against the specification's 500 nA,
so the row is met there and its 50 nA stretch is not. The sequencer takes 90% of it, more than the
300 nA aimed at, because its 16 flops leak about 16 nA each (design review, V1). The active current
binds at tt alone, where there is no figure yet.

Kit Verilog models rejected by Icarus
-------------------------------------

Icarus 13 stops on the conditional ``ifnone`` edge paths in the kit's standard-cell Verilog, so the
RTL with its kit OR did not compile for the testbenches or the d_cosim image. At build time
lismon/kit_cells.py copies the kit's modules of the cells that the RTL instantiates into
build/seq/kit_models.v without those paths, which carry zero delays, and the kit's primitives are
read from the PDK as they are.

Supply bench stalls with the sequencer as transistors
-----------------------------------------------------

With the 67 synthesised kit cells at transistor level beside the receiver, the supply bench stops
with timestep too small at tt and at ss_cold, always within 1 ns of a clk edge while the gate is
open (in reset, in Start or in Settle). The node that ngspice names moves from run to run (clk, the
internal node of the bench's clock or reset buffer, vref, iin, vddd), and so does the edge. The
sequencer alone with its clock buffer fails the same way. Each of these moved the stall but did
not remove it, on the whole bench at tt or on the sequencer alone: reltol 1e-3, abstol 10 pA or
100 pA, vntol 10 uV, up to 100 iterations a step, backward-Euler or trapezoidal integration, trtol
1000, a 2 ns or 20 ns longest step, 1 fF on every node (cshunt), 1 POhm from every node (rshunt),
KLU, wire loads on the sequencer's nets, the clock straight from its source or through 1 kOhm or
200 Ohm with 20 fF, and clock, reset and wake as smooth sources with no breakpoints. At ff_hot the
bench as committed (backward Euler, reltol 1e-3, abstol 100 pA, vntol 10 uV, 100 iterations a step)
ran through. A run takes about 17 minutes, nearly all of it in the kit's MOS model, which costs
about 8 ms of device evaluation an iteration for the whole sequencer. The cause is not found.

Open observations
-----------------

While the follower precharges the hold and ADC capacitors and recovers the photodiode early in Start,
vref moves by up to 17.2 mV from its source through its 1 kOhm (start_vref_mv in
``signoff sim signoff/lismon.toml wake --corner tt``) and is back within 0.23 mV at the release. No
row of the specification bounds this, and the wake and held-output rows include its effect. A
reference shared with other circuits would see the bump.

The tap decoder stays powered in sleep, because the selected tap switch must stay on (R11 of the
design review). How much of the 40.31 nA power-down current at ff_hot it draws was not measured.
