Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirement and the
plan and worked failing cases through it by hand. A second reading of the plan added S1 to S3. The
first circuit was reviewed in turn, with the sequencer synthesised onto the kit's cells and run at
transistor level on benches kept apart from the project's, which added V1 to V5. The drawn core,
the model and the flow were then run as CI runs them and on separate benches, which added W1 to W6.
The change for the finer trim, the power-gated sequencer and the faster wake was reviewed as a plan,
which added P1 to P3, and then as RTL and cells (see Review of the power-gated sequencer below).
The power-gated IP was then run as it landed, and the change for the slow corner reviewed as a
plan, which added S1 to S5 and L1 to L5 (see Review of the power-gated IP below).
Every finding that held is below, with the test or run that now covers it. The figures of the
failing cases of R and S are the reviewers' hand figures for the plan, and those of V and W come from
the reviewers' own runs.
Every other figure is from ``signoff run signoff/lismon.toml`` in ``bash .ci/run`` on a clean clone,
with the core extracted from its layout and the other blocks as schematics, unless its row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - rhigh at wcs and 0 C is 1.33 times typical, so 6 uA asks for 1.10 V from a 1.08 V supply and
       the output clips.
     - blocking
     - Rf has 64 codes from 0.728 to 1.42 times its drawn value, switched near virtual ground. A
       production trim at 27 C and 1.2 V picks the code whose held output at 3 uA is nearest 0.600 V
       (code 7 at ss_cold, W1).
     - rows nonlinearity and phase_margin at ss_cold in ``signoff run signoff/lismon.toml`` (linearity
       and loop benches, each trimmed first), and the transimpedance bench of ``make datasheet-runs``
   * - R2
     - A start clamp from the output to vref opened the loop, so the amplifier's offset railed it
       before release.
     - serious
     - The clamp shorts Rf and Cf, so the amplifier follows vref in Start. The preset switch, which
       stays closed in Start, is 0.5/0.5 um (5.19 kOhm at typical in ``signoff sim signoff/lismon.toml switches
       --corner tt``), so that the follower cannot push current into vref (see the design notes).
     - project rows start_headroom and start_follower (wake bench) and start_stability (loop bench)
       in ``signoff run signoff/lismon.toml``
   * - R3
     - A twin instance on the same vref moved the final value at the hand-over.
     - serious
     - final is the tracked value just before the hold edge of a third wake cycle with a settle
       count of 120, in the same transient.
     - wake bench in ``signoff run signoff/lismon.toml`` (final_v), and test_settle_time_of_exponential
       and test_wake_figures_swapped_edges_are_not_taken in ``make pytest``
   * - R4
     - The second pole and Rc were sized at the wrong current, leaving 48 to 54 degrees at 6 uA.
     - serious
     - Second stage of 20 uA, Rc from the phase-margin formula at full-scale current (78 kOhm by hand,
       since the real first-stage capacitance is small), Cc of 0.8 pF.
     - row phase_margin (loop bench at 0, 3 and 6 uA at every corner) in ``signoff run
       signoff/lismon.toml``, and the loop_load bench of ``make datasheet-runs`` (0 to 6 uA, ADC load of
       none, 2 pF and 4 pF)
   * - R5
     - A bias stuck in its zero-current state passes the noise and start-up rows.
     - serious
     - Every bench that uses the bias prints its current and gives no figure below half of
       n VT ln(K) / Rbias. Start-up time is taken against the mean current of 30 to 40 us.
     - planted fault startup_gate_on_vbp in ``signoff run signoff/lismon.toml``, which must fail
       bias_startup, and the bias check of every bench that uses the bias (lismon.post.check_bias)
   * - R6
     - vddd 0.24 V below vdda turns on the PMOS of the control inverters and breaks the sleep row.
     - serious
     - vddd is the vdda rail on its own pin, within 50 mV.
     - ``make crossing-vddd``: supply bench at ff_hot with vddd at 1.27 V (result below), and the
       ff_hot_vddd_low case of ``make crossings``
   * - R7
     - A 0.60 V full scale did not hold untrimmed at ff_hot, so the budget did not close.
     - minor
     - Full scale is the corner's measured span from 60 nA to 6 uA.
     - row nonlinearity (linearity bench) in ``signoff run signoff/lismon.toml``, and
       test_nonlinearity_is_relative_to_span in ``make pytest``
   * - R8
     - Fixed counts of 12 and 50 put ready at 6.6 us and gave the stretch away.
     - minor
     - Counts of 10 and 40 gave a wake time of 5.337 us with 2.237 us of settling margin at ss_cold
       in ``signoff run signoff/lismon.toml`` of that cut. The settle count is now 35, which gives
       4.837 us with 1.737 us of margin at ss_cold.
     - rows wake_time_stretch and ready_after_settling (wake bench) in ``signoff run
       signoff/lismon.toml``
   * - R9
     - The crossings missed passives against transistors.
     - minor
     - Both crossings are on the list of runs outside CI.
     - ``make crossings`` (cases ss_bcs_low_hot and ff_wcs_low_cold, see Crossings)
   * - R10
     - The CPU budget left out most benches.
     - minor
     - signoff runs the corners side by side. The whole of ``bash .ci/run`` on a clean clone of
       commit efa7145 took 20 min 18 s on 8 cores alone (4105 s of CPU time), most of it the supply
       bench with the routed sequencer at transistor level, about 22 minutes a corner. On commit
       7f1d488, with the sequencer behind its header, it took 45 min 50 s (9975 s of CPU time), with
       runs outside CI at nice 15 on the same machine. The supply bench now takes 13 to 14 minutes a
       corner there, and the linearity bench 22 to 23 minutes, because each of its 14 wakes now runs
       the always-on part and the header at transistor level. The 20 minutes aimed at are not met.
     - the time of ``bash .ci/run`` on a clean clone
   * - R11
     - The plan said the amplifier output floats in Ready. Rf and the closed preset pull it to vref.
     - minor
     - Text corrected. With the tap decoder unpowered in sleep (W1), a park switch from ota_out to iin
       takes over from Rf.
     - row wake_time at ff_hot (vout within the band through 2 us after ready) in ``signoff run
       signoff/lismon.toml``, and the droop at ff_hot in the wake runs of ``make datasheet-runs``
   * - S1
     - No bench runs the extracted core, so the binding wake-time row could pass on schematics
       alone.
     - serious
     - The drawn core has a configuration of kind analog with DRC, LVS and extraction, and the wake
       bench runs on its extracted netlist at every corner.
     - ``signoff run signoff/lismon_core.toml`` (DRC, LVS, extraction), and row wake_time on the
       extracted core in ``signoff run signoff/lismon.toml``
   * - S2
     - The wake bench held the sample on 4 pF, which halves the hold errors of the 2 pF capacitor.
     - serious
     - The wake and linearity benches run every wake twice, once with the ADC kept to 2 us after
       ready and once with it disconnected at the hold edge, and report the worse figure.
     - wake and linearity benches (figures \*_adc_kept and \*_adc_open)
   * - S3
     - An ADC that connects a discharged 2 pF after ready halves the held value.
     - serious
     - The pin table requires the ADC to connect its sampling capacitor no later than the wake
       request and to keep it until it samples. The bench connects it with track, a little later,
       which is the harder case.
     - pin table in the README, wake bench
   * - V1
     - The supply rows left out the sequencer. Synthesised onto kit cells it drew 2.1 uA from vddd
       at tt in Sleep, because twelve flops were clocked there, and leaked 368 nA at ff_hot with
       the clock stopped, while the supply bench measured vdda alone.
     - serious
     - No flop is clocked in Sleep, nor in Ready while wake stays high. The supply bench runs the
       sequencer as kit cells at transistor level and sums vdda and vddd. The phase is held in
       the five output flops, so 16 flops remain.
     - rows active_current and sleep_current (supply bench, vdda and vddd summed, sequencer as kit
       cells at transistor level) at every corner in ``signoff run signoff/lismon.toml``, and
       test_supply_figures_of_known_sequence in ``make pytest``
   * - V2
     - The trim picks code 0 at ss_cold and code 15 at ff_hot, so mismatch or a crossing can run
       out of trim.
     - minor
     - The codes are recorded at every corner, crossing and mismatch sample. The range was then
       widened to 0.728 to 1.42 R0 in 64 steps of 1.1% (design notes, Trim), and ss_cold and ff_hot
       pick codes 7 and 54.
     - trim codes of ``make crossings`` (table below) and of ``make mismatch``, rows nonlinearity and
       phase_margin at ss_cold and ff_hot in ``signoff run signoff/lismon.toml``,
       and the transimpedance runs of ``make datasheet-runs`` (every corner and 30 mismatch samples)
   * - V3
     - With the start-up gate on vbp the bias never starts and the start-up bench printed no
       figure, so the planted fault was caught by a missing line.
     - minor
     - The start-up bench prints the window's end, 39 us, as the start-up time when the bias stays
       below half its expected current. The bias current is read as the drop across Rbias, which
       the extracted core keeps by name.
     - planted fault startup_gate_on_vbp, which must fail bias_startup (startup bench), in ``signoff
       run signoff/lismon.toml``
   * - V4
     - A clock gate closed on the raw wake level freezes a half-synchronised state, so ready can
       stay high across a wake low that the synchroniser saw.
     - serious
     - The gate opens asynchronously on wake and closes only on an edge at which every flop had
       D equal to Q.
     - row logic_bench (``python3 tb/sequencer.py``: wake pulses and gaps of 0.5 to 2.5 periods in
       Sleep and Ready, edges stepped across a period, checks of ready and Sleep against the sampled
       wake) in ``signoff run signoff/lismon.toml``
   * - V5
     - A closed latch clock gate on the running clock still switches its own clock inverters,
       417 nA at ff_hot.
     - serious
     - clk reaches only a kit OR of clk and ``idle``, whose output stays high while the gate is
       closed. No latch gate is used.
     - row sleep_current at ff_hot (supply bench) in ``signoff run signoff/lismon.toml``, and the
       check of ``python3 tb/sequencer.py`` (row logic_bench) that the gated clock never rises in
       settled Sleep or Ready
   * - W1
     - One step of the 16-tap Rf was 3.5% of R0, 10.6 mV at 3 uA against the 6 mV band of the held
       output, and the trim picked the slope nearest 100 kOhm, so the offset was never trimmed. Five
       of 30 mismatch samples at tt held below 0.594 V, and ss_cold and ff_hot used the end codes.
     - serious
     - Rf is 0.728 R0 plus 64 codes of one rhigh unit (1.1% of R0) in a coarse and a fine string,
       both switched near virtual ground. The production trim picks the code whose held output at
       3 uA is nearest 0.600 V and measures it again. The tap decoder is powered only while enable is
       high, and a park switch from ota_out to iin holds the output in Sleep and Ready (design
       notes, Trim).
     - rows held_error_mean and held_error_3sigma (held bench, 10 fixed-seed samples at tt) in
       ``signoff run signoff/lismon.toml``, the trim codes of every row's run, ``make mismatch``
       and ``make crossings``
   * - W2
     - Every net of the core ran on its own Metal3 track to a Metal4 spine, so first carried 75.6 fF
       of wiring and mirror 76.3 fF, and the extracted phase margin at ss_cold was 80.8 deg against
       85.8 deg on the schematic.
     - serious
     - first, mirror, out, ccmid, tail, vbp and vbn are drawn one by one beside their devices, away
       from enable and kick. first now carries 18.1 fF and mirror 19.6 fF (design notes, Wiring of
       the redrawn core and the mirror load).
     - extracted netlist of ``signoff run signoff/lismon_core.toml`` (wiring table in the design
       notes), and row phase_margin on the extracted core in ``signoff run signoff/lismon.toml``
       against ``signoff sim signoff/lismon.toml loop --corner ss_cold --schematic``
   * - W3
     - The mirror load was drawn dummy, A, B, dummy, with centres 9.3 um apart and in opposite
       orientation.
     - medium
     - Each load transistor is two units placed A B B A with dummies at both ends, in the
       orientation of the input pair.
     - the row list of layout/lismon_core.py, read, and LVS in ``signoff run
       signoff/lismon_core.toml``
   * - W4
     - The wide-metal check of lismon/rules.py ran shielded, so two wide lines 0.22 um apart, the
       same in pieces, and a U-shaped polygon gave no violation.
     - serious
     - The separation check runs unshielded and reports a violation seen from both sides once.
     - the three cases at 0.23 um and 0.24 um in tests/test_rules.py (``make pytest``), and ``make
       rules`` on the core in ``bash .ci/run``
   * - W5
     - With the 27 C trim, rhigh's -2300 ppm/K moves the transimpedance by -9.5 to -10.9% at 70 C
       and +5.5 to +6.7% at 0 C at every process.
     - information
     - No row binds it. The datasheet reports the drift, and a compensated transimpedance is left
       for later.
     - transimpedance runs of ``make datasheet-runs`` (the datasheet's drift table)
   * - W6
     - The datasheet named commit d06b436 for figures that came from a later run.
     - minor
     - Every figure of the datasheet and the README names its own run.
     - reading
   * - P1
     - The power-down budget did not close at ff_hot. The 4-bit tap decoder of kit cells leaked about
       22 nA, half of the receiver's 41.7 nA asleep, and four kit isolation gates with their outputs
       held low would add about 12 nA, so the whole IP would come to 53 to 58 nA against the 50 nA
       stretch.
     - serious
     - The tap decoder sits on a rail powered only while enable is high, and a park switch holds the
       output in Sleep and Ready (W1). The sequencer sits behind a header switch, and its always-on
       part uses 24 hand-drawn gates with stacked NMOS and 0.3 um PMOS, each counted in its state in
       Sleep and in Ready (design notes, Power gating of the sequencer). The track-and-hold's delay
       inverter has a long PMOS, which removed 2.7 nA (design notes, Sleep current by branch).
     - row sleep_current_stretch and sleep_current (supply bench with the always-on part, the header
       and the routed sequencer at transistor level) in ``signoff run signoff/lismon.toml``, the
       sleep_branches and power_gating runs of ``make datasheet-runs`` (tables in the design notes)
   * - P2
     - A Cf of 2.3 pF rings at ss_cold (damping 0.73, 3.4% overshoot against a band of about 1% of the
       step) and leaves about 0.1 us of ready margin with 15 Settle cycles.
     - serious
     - Cf is 3.12 pF, chosen from the step response at ss_cold: 2.60 pF never settled into the band,
       3.04 pF put the hold edge on the overshoot's peak, 3.12 pF overshoots by 0.48% of the step
       (design notes, Cf from the step response at ss_cold). Start is 7 cycles and Settle 18, set by
       the follower at ss_cold and by the full-scale step there.
     - row ready_after_settling at every corner in ``signoff run signoff/lismon.toml``, the
       crossings below and ``make mismatch``
   * - P3
     - A ready hold without a flop, cleared only by wake low, can power up set while vddd ramps with
       wake high and rst_n low, so ready would be high on a hold capacitor that never tracked.
     - serious
     - The ready hold is a latch of two NOR gates whose clear, wake low or rst_n low, dominates its
       set. The sequencer's reset is held while its rail is off and released only once the rail has
       risen.
     - rows logic_bench and logic_reset (``python3 tb/sequencer.py``, with the always-on part and a
       modelled rail, and the reset test with wake high from time 0) and the planted fault
       reset_before_rail in ``signoff run signoff/lismon.toml``

The R6 crossing, vddd 50 mV below vdda at ff_hot, is the case ff_hot_vddd_low of the crossings
below (``make crossing-vddd`` runs the supply testbench alone there). An earlier run of it, with the
supply testbench measuring vdda alone and the sequencer co-simulated, gave 40.31 nA, which left the
sequencer out (V1).

Review of the power-gated sequencer
-----------------------------------

One reviewer who saw only the specification, the plan and the changed RTL and cells (the sequencer,
the always-on part and its cells, the feedback network and the track-and-hold) worked the cases of
power-up, power-down, abort, wake glitches and a dead rail. The reviewer's runs were kept apart from
the project's: the RTL of both parts in Icarus with a behavioural rail, and the always-on part with
the header and a Yosys netlist of the sequencer at transistor level in ngspice, with mismatch samples
at power-up. The feedback network and the track-and-hold were not reviewed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A1
     - With rst_n and wake rising with vddd from time 0, the clear of the ready hold is never
       applied, and the two NOR gates of the hold power up by mismatch alone: 6 of 40 samples at
       tt, 2 of 20 at ss 1.08 V 0 C and 6 of 20 at ff 1.32 V 70 C came up with ready high, the header
       open and no sequence run. With nominal models the hold came up clear at every corner and ramp
       tried.
     - blocking
     - rst_n must be held low until vdda and vddd are within their range, as the pin table now
       requires, so the clear dominates at power-up, which is the case of P3. A power-on detector on
       vddd would remove the requirement at the cost of always-on current, and is not built.
     - row logic_reset (the Icarus reset test with wake high from time 0 and rst_n low) in ``signoff
       run signoff/lismon.toml``, and the pin table of the README and the datasheet. The power-up
       with rst_n held low was not run at transistor level with mismatch samples
   * - A2
     - With wake and rst_n high while vddd ramps over 10 us at tt, the rail sense, which compares the
       rail with vddd itself, released the sequencer at vddd 0.47 V, and ready rose at 0.79 V on a
       sample taken far below the 1.08 V minimum.
     - serious
     - The same requirement as A1: with rst_n low until the supplies are in range, no sequence starts
       below 1.08 V.
     - as A1
   * - A3
     - At ss 1.08 V 0 C the header and its decoupling hold the rail at 1.0745 V on average and 1.053 V
       at a clock edge, in the reviewer's model of the sequencer's current. Kit cells at 1.053 V and 0 C
       are 7.8 to 9.7% slower than at the flow's slow Liberty corner (1.08 V, 125 C), more than the 5%
       derate.
     - minor
     - No change. The worst setup slack is 9.3 ns of the 100 ns period at the slow corner, and a
       slower cell only adds to the hold slack. The drop measured with the routed sequencer is in the
       design notes (Power gating of the sequencer).
     - logic_setup_slack (flow bench) in ``signoff run signoff/lismon.toml``, and the power_gating run
       of ``make datasheet-runs`` (rail drop at ss_cold)
   * - A4
     - A transient that starts from an operating point at full vddd with wake high leaves the hold
       latch metastable at mid-supply, where the always-on gates draw 8.1 uA at tt and 23.1 uA at
       ff_hot, a simulator artefact that a supply bench would report as current.
     - information
     - Every project bench that runs the always-on part ramps the supplies or starts with wake low.
     - the supply bench (supplies ramped from zero with reset held), the wake bench (wake low at the
       start)
   * - A5
     - A rail that stalls near the sense threshold (0.57 to 0.63 V) draws 1.8 uA at tt and 10.9 uA at
       ff_hot in the always-on gates. A header that never closes leaves every output at its Sleep
       value and ready low until wake falls, with no time-out.
     - information
     - No change. Either case needs a defective header or a shorted rail.
     - reading
   * - A6
     - During the first 0.4 V of a 1 us supply ramp at tt with wake low, enable, clamp and track reach
       0.236 V and ready 0.319 V before the gates have enough supply to hold them low. Above 0.6 V
       every output is below 0.1 mV.
     - information
     - No switch conducts at those levels. The datasheet notes that ready is valid only once the
       supplies are in range and rst_n has been released.
     - reading
   * - A7
     - The 23 always-on gates leak 4.91 nA at ff 1.32 V 70 C in Sleep and 4.84 nA in Ready with
       nominal models, 98% of the plan's 5 nA, and the header 1.70 nA of its 3 nA.
     - information
     - No change. The whole IP's power-down current is judged by the sleep rows.
     - rows sleep_current and sleep_current_stretch (supply bench) in ``signoff run
       signoff/lismon.toml``
   * - A8
     - A wake that falls 4 to 35 ns after the clock edge that enters Start gives enable, clamp and
       track pulses of that width, and a wake that falls just after Settle begins a preset-low pulse
       as short.
     - information
     - No change. The abort follows wake through the isolation at once, and a runt enable neither
       holds a sample nor raises ready.
     - row logic_bench (aborts in every phase) in ``signoff run signoff/lismon.toml``

The reviewer found these to hold: power-up with wake low, and with wake high at nominal models at
every corner and ramp tried; the rail's rise (90% within 16 ns at ss_cold) with reset released at
0.70 V and no extra clock edge; the power-down order, with isolation in place 46 ns before the rail
is at half supply at ss_cold; no crowbar from the unpowered rail, since every gate that reads a
sequencer output has the isolation or the held reset on its series device; an abort in every phase
(472 wake falls in RTL); rst_n low in every phase (328 cases); wake pulses in Sleep and gaps in Ready
of 0.5 to 2.5 periods (V4), in RTL and at transistor level at ss_cold; and a hand bound of 2.93 us
from request to ready.

Review of the power-gated IP
----------------------------

The landed power-gated IP was read and run on a clean clone by one reviewer: the project's CI on an
idle machine, the linearity testbench's waveforms at 1, 3 and 6 uA at each corner, a wake at the
product's counts on the extracted core at seven corners and four photocurrents, and the 6 uA wake
at ss_cold with fixed-seed mismatch samples (S1 to S5). A second reviewer, who saw only the
specification, the changed plan, the landed cells and two sections of the design notes, worked
the plan's change for the slow corner by hand (L1 to L5). The S rows of this section are not those
of the second reading of the plan in the first table. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - At ss_cold the bias ran 0.63 uA (1.02 uA at tt), so the 6 uA step slewed in both stages. iin
       left vref by 75 mV, vout ramped at about 0.7 V/us, overshot by 17.6 mV to 0.961 V on 1.08 V
       and was still falling at the hold edge. Nonlinearity 0.084% of full scale.
     - serious
     - Rbias is rppd (0.9 to 1.1 of typical) instead of rhigh (0.75 to 1.25), so the bias runs 0.75
       of typical at ss_cold where it ran 0.62. Cc is set at ss_cold for 6 MHz (0.46 pF), Rc
       follows from the phase-margin formula there (74 kOhm), and Cf is 2.2 pF. At ss_cold the 6 uA
       step now leaves vref by 58.4 mV and settles 0.95 us before ready (design notes, Amplifier at
       the slow corner).
     - rows nonlinearity and ready_after_settling_6ua at every corner in ``signoff run
       signoff/lismon.toml``, and ``make crossings``
   * - S2
     - The production trim ran the old cycle, release at 0.8 us and hold at 4.0 us against the
       product's 0.7 and 1.8 us, so it chose its code on an output that the product never holds.
       The trim's and the wake's held values differed by up to 0.512 mV over 30 mismatch samples.
     - serious
     - The trim runs the product's counts, read from the RTL by one generator with every other
       bench's cycle, and its controls pass the always-on part's isolation gates and drivers.
     - tests/test_cycle.py, and the trim against the wake in each of the 30 samples of ``make
       mismatch``
   * - S3
     - In the 6 uA wake at ss_cold with mismatch, ready rose with vout 6.9 mV above its final value
       against a 4.7 mV band in one sample and 5.5 mV above in another, two of eight.
     - blocking
     - As S1.
     - the 6 uA wake at ss_cold with 10 fixed-seed samples (design notes, Amplifier at the slow
       corner), and row ready_after_settling_6ua
   * - S4
     - The datasheet's generated tables and the ss_cold model records were of the design with
       4 pF and counts of 10 and 35, because the ss_cold records stopped with timestep too small.
     - minor
     - The model records pace the clock edge that raises ready in every wake, and every generated
       table and plot was made again on the present design.
     - ``make model-records``, ``make datasheet-runs`` and ``make datasheet``
   * - S5
     - The supply testbench at the crossing ff_low_hot stopped with timestep too small 5 ns into the
       clock edge that raises ready, so that crossing's power-down current was not known.
     - minor
     - The clock source keeps its fine corners for 8 ns on the edge that raises ready (design notes,
       Runs that stopped).
     - ``make crossings``, case ff_low_hot
   * - L1
     - The plan's slew condition left out the output stage. At ss_cold early in Settle ota_out must
       source 6 uA plus about 4.9 pF at 1.92 V/us, 15.4 uA, against 12.55 uA of class-A source.
     - serious
     - Not met. With Cf at 2.2 pF the ramp is 2.48 V/us, and 1.5 times the load's share asks 23.9
       uA against 12.9 uA of source at ss_cold. More source units cost active current at tt, and the
       pull-up that was tried fired too late to help (design notes, Ways tried). The step still
       slews at ss_cold and overshoots to 0.983 V, but it settles with the margins below.
     - rows ready_after_settling_6ua and nonlinearity at every corner, and the crossings
   * - L2
     - With Cc = gm1/(2 pi UGB) the tail cancels out of the slew rate, I_tail/Cc = 2 pi UGB
       2/(gm/ID), so moving current into the tail does not help and lowers gm2 at full scale.
     - serious
     - The tail and the second stage keep their ratio. Cc is set at ss_cold, where the extracted
       UGB is now 6.24 MHz (3.80 MHz before) and the first stage slews at 2.7 V/us.
     - rows phase_margin and ready_after_settling_6ua at every corner
   * - L3
     - A final of 0.943 V and an overshoot to 0.961 V at ss_cold leave 0.119 V for the source and its
       switch, and more current through the same devices adds 10 to 25 mV of saturation voltage.
     - serious
     - The PMOS bias units are 4/0.5 um, twice as wide, so the source and its switch keep 0.13 V at
       0.95 V at ss_cold and the open-loop gain there is 61.0 dB extracted (58.6 dB before).
     - row nonlinearity at ss_cold
   * - L4
     - The budgets asked 0.4 us of margin at 6 uA against 0.28 us measured, counted four serial
       synchroniser edges, and left settling out of the nonlinearity budget.
     - serious
     - The 6 uA margin is a project row of at least 0.4 us, and the wake bench prints the settling
       residue at the hold edge at 3 uA and 6 uA. The datasheet's error budget carries settling
       after the trim at 60 nA, 3 uA and 6 uA.
     - rows ready_after_settling_6ua, and settling_residue_mv of the wake bench
   * - L5
     - A trim on the product's counts that fits a slope to codes 16 and 48 reads code 48 about 1.5%
       short of final at the ss process while code 16 is within 0.2%, so the slope is about 5% low.
     - moderate
     - The search brackets 0.600 V between neighbouring codes and keeps the nearer.
     - tests/test_trim_search.py
   * - D1
     - The datasheet gave kT/C for the noise the hold edge samples above 400 kHz, the earlier
       amplifier's follower margin (90.13 deg) and the earlier design's model table.
     - minor
     - Withdrawn, or replaced by the present sign-off run's figures.
     - no check

Crossings
---------

The locked corners pair slow devices with a low supply, 0 C and wcs passives, and fast devices with
a high supply, 70 C and bcs passives. ``make crossings`` runs the shortest testbench of each block
(startup, loop, linearity, switches and supply) once at seven further corners that the
specification's ranges allow. Four cross supply against temperature with passives at their process
corner, two set the passives against the transistors (R9), and ff_hot_vddd_low holds vddd 50 mV below
vdda (R6). vddd follows vdd in all the others. The corners are added by
crossings/lismon_crossings.toml, which includes the sign-off configuration and lies outside
signoff/, so that CI's ``signoff run`` does not pick them up. ``make crossings CROSSING=ss_bcs_low_hot
BENCH=loop`` re-runs one case, and the table is then written again from every run folder under
build/crossings.

A crossing is held to the rows that bind at every corner (bias_startup, phase_margin,
start_stability, nonlinearity and sleep_current). The active current binds at typical alone and is
given for reference. Each loop and linearity run trims Rf first at 27 C and 1.2 V at the crossing's
process, and the trim code it chose is listed. Rf from the span is the linearity run's held span from
60 nA to 6 uA divided by 5.94 uA, with the ADC kept.

.. begin of the crossings table, generated by python3 -m lismon.crossings

Runs of ``make crossings`` from 2026-12-26T11:10:33Z to 2026-12-26T12:20:10Z (lismon_core extracted,
other blocks schematic), one ``signoff sim crossings/lismon_crossings.toml BENCH --corner CROSSING``
a case, tabled by ``python3 -m lismon.crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Start-up (us)
     - Phase margin at 0, 3, 6 uA and start (deg)
     - Nonlinearity (% FS) and Rf from the span
     - Trim code
     - On-resistance of T/H max, preset, clamp
     - Active and sleep current
     - Wake time, ready margin at 3 and 6 uA (us), residue at 3 uA
     - Rows missed
   * - ss_low_hot
     - ss, 1.08 V, 70 C, wcs passives
     - 0.219
     - 74.84, 73.26, 68.89, 75.98
     - 0.006947, 91.0 kOhm
     - 7
     - 5.32, 9 kOhm, 250 ohm
     - 26.14 uA, 1.976 nA
     - 2.838, 1.248, 0.9921, -0.01703 mV
     - none
   * - ff_low_hot
     - ff, 1.08 V, 70 C, bcs passives
     - 0.147
     - 64.35, 62.76, 60.4, 65.02
     - 0.01399, 90.7 kOhm
     - 54
     - 1.15, 6.67 kOhm, 174 ohm
     - 34.54 uA, 11.64 nA
     - 2.838, 1.405, 1.234, -7.561e-05 mV
     - none
   * - ff_high_cold
     - ff, 1.32 V, 0 C, bcs passives
     - 0.174
     - 72.85, 71.13, 68.57, 77.62
     - 0.003151, 106.5 kOhm
     - 54
     - 0.641, 3.62 kOhm, 95.6 ohm
     - 32.29 uA, 3.961 nA
     - 2.837, 1.202, 1.184, 0.0002437 mV
     - none
   * - ss_high_cold
     - ss, 1.32 V, 0 C, wcs passives
     - 0.237
     - 85.57, 82.9, 78.19, 89.35
     - 0.002189, 106.6 kOhm
     - 7
     - 1.83, 4.33 kOhm, 111 ohm
     - 24.72 uA, 0.9814 nA
     - 2.837, 1.057, 1.076, 0.04455 mV
     - none
   * - ss_bcs_low_hot
     - ss, 1.08 V, 70 C, bcs passives
     - 0.196
     - 62.78, 62.06, 58.73, 61.31
     - 0.003112, 91.0 kOhm
     - 54
     - 5.32, 9 kOhm, 249 ohm
     - 31.12 uA, 1.9 nA
     - 2.838, 1.408, 1.228, 0.0002096 mV
     - none
   * - ff_wcs_low_cold
     - ff, 1.08 V, 0 C, wcs passives
     - 0.216
     - 85.16, 82.29, 76.61, 85.98
     - 0.006423, 106.7 kOhm
     - 7
     - 1.58, 5.15 kOhm, 169 ohm
     - 23.65 uA, 2.366 nA
     - 2.838, 1.061, 1.133, 0.04489 mV
     - none
   * - ff_hot_vddd_low
     - ff, 1.32 V, 70 C, bcs passives, vddd 1.27 V
     - 0.15
     - 65.94, 64.41, 62.41, 68.88
     - 0.006659, 90.6 kOhm
     - 54
     - 0.572, 4.81 kOhm, 106 ohm
     - 38.97 uA, 14.06 nA
     - 2.837, 1.381, 1.413, -4.566e-05 mV
     - none

.. end of the crossings table

Every crossing meets every row that binds at every corner, so none is kept as a row of its own. The
nonlinearity is at most 0.01399% of full scale (ff_low_hot), and the 6 uA step settles at least
0.9921 us before ready (ss_low_hot), against 0.02% and 0.4 us aimed at for the slow-corner change.
The settling residue at the hold edge at 3 uA is within 0.045 mV at every crossing. The lowest phase
margin is 58.73 deg at 6 uA at ss_bcs_low_hot (61.31 deg in the start follower), where slow
transistors at 70 C meet bcs passives. That is above the 55 deg of the row but below the 60 deg
aimed at. With bcs passives Cc is 10% smaller and the rppd bias about 10% stronger, and both raise
the loop's crossover, while slow transistors at 70 C keep the second pole low. That reading was
reasoned from the corners and not run apart. The wake takes 2.837 to
2.838 us at every crossing. The active current is above 30 uA at the crossings with bcs passives
and at ff_high_cold, but that row binds at typical alone, and signoff sim exits 1 on those supply
runs for that reason, as it does on the wake runs for held_output_tt. The highest power-down
current of the crossings is 14.06 nA, at ff_hot_vddd_low, below the 50 nA stretch at every
crossing.

The trim picks code 7 at every crossing with wcs passives and code 54 at every crossing with bcs
ones, as at ss_cold and ff_hot, because it runs at 27 C and 1.2 V and only the resistor corner moves
it. Both leave at least seven codes to spare at either end of the 64 (W1). Because Rf is trimmed at
27 C, Rf from the span follows the temperature coefficient of rhigh, about 91 kOhm at 70 C and
107 kOhm at 0 C at every crossing (W5).

At ff_hot_vddd_low the power-down current is 14.06 nA, with lismon_logic (the always-on part, the
header and the routed sequencer) at transistor level, so R6 holds with vddd 50 mV low. Every supply
run of the table is on that netlist. The supply bench at ff_low_hot, which had stopped with
timestep too small 5 ns into the clock edge that raises ready, now runs through with the finer
corners on that edge (S5) and gives 11.64 nA. The runs of the table shared the machine with the
datasheet and mismatch runs. The offset and noise testbenches were not run at the crossings.
