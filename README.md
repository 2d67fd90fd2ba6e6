# lismon

lismon is a duty-cycled receiver for the monitor photodiode of an optical transceiver, on IHP SG13G2
with sg13_lv devices only. On a wake request it starts its bias, lets a 100 kOhm transimpedance loop
settle, holds the result on a 2 pF capacitor for the housekeeping ADC, raises ready and powers the
amplifier down. The output is 0.30 V plus 100 kOhm times the photocurrent, so 0 to 6 uA gives 0.30 V
to 0.90 V.

The amplifier is a two-stage Miller OTA whose PMOS input pair runs in weak inversion at 1 uA, sized
by the method of Design and Comparative analysis of a Two-Stage Ultra-Low-Power Subthreshold
Operational Amplifier in 180nm, 90nm, and 45nm technology (Sections II.A and II.C). Its bias is a
beta multiplier with an rppd resistor and a start-up branch, after A Versatile Design of Low Power
and High-Speed Operational Amplifier using Nano Scale Transistors (Section III.A). Every supply branch
of the amplifier is switched off in sleep. The sequencer sits on its own rail behind a PMOS header
that is closed only from the wake request until ready, and a few hand-drawn always-on gates on vddd
hold the outputs at their Sleep values and keep ready while it is unpowered. Between wakes the
whole IP draws 14.55 nA at ff_hot (supply runs of the results below, extracted core, the
always-on part, the header and the routed sequencer at transistor level), against the 0.5 uA
power-down limit and its 50 nA stretch.

```
                 vdda                              clamp (Start only)
                  |                             +-------/ -------+
             +---------+  vbp                   |  Cf 2.2 pF     |
  enable --->| bias    |--------+               +-------||-------+
             +---------+        |               |  Rf rhigh      |
                           +----v----+          +--/\/\/-[taps]--+
  iin  o------+------------|- OTA    |                 rtrim[5:0]|
  (PD cathode)|     vref --|+        |-----------------+---------+----[ T/H ]----+----o vout
              |            +---------+              ota_out          track       |
       preset: iin -> vref                                                      = Chold 2 pF
                                                                                 |
  clk, rst_n, wake --> lismon_power (vddd) --> vddd_seq, reset, clock --> lismon_seq  vssa
                       isolation, ready hold <-- enable, preset, clamp, track, ready, live
                       --> enable, preset, clamp, track (to the blocks), ready (pin)
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| lismon | cells/lismon.spice | Top level, included by the testbenches |
| lismon_core | cells/lismon_core.spice | Bias and OTA, the drawn block (layout/lismon_core.py) |
| lismon_bias | cells/lismon_bias.spice | Beta multiplier (K = 4, 62 kOhm of rppd), start-up branch, power-down switches |
| lismon_ota | cells/lismon_ota.spice | Weak-inversion PMOS pair, NMOS mirror, 20 uA second stage, Cc 0.46 pF, Rc 74 kOhm, both sized at ss_cold |
| lismon_feedback | cells/lismon_feedback.spice | Rf of rhigh with 64 taps in a coarse and a fine section, a tap decoder powered only while enabled, Cf of cap_cmim, preset, clamp and park switches |
| lismon_th | cells/lismon_th.spice | CMOS switch with half-size dummies, 2 pF cap_cmim |
| lismon_seq | rtl/lismon_seq.sv | Sequencer |
| lismon_power | rtl/lismon_power.sv, cells/lismon_power.spice | Header of the sequencer's rail, and the always-on gates: rail sense, reset and clock stop, isolation, ready hold |
| lismon_logic | build/seq/lismon_logic.spice, written by `make seq` | lismon_power with the routed sequencer on its rail, at transistor level |

The devices are sized from gm/ID tables that `make sizing` extracts from ngspice sweeps of the kit's
devices into sizing/.

## Pins

| Pin | Type | Description |
|---|---|---|
| vdda | supply | Analog supply, 1.08 V to 1.32 V |
| vddd | supply | Supply of the always-on gates and, through the header, of the sequencer's rail. The vdda rail on its own pin, within 50 mV of it |
| vssa | ground | Ground and substrate |
| iin | analog input | Photodiode cathode, 0 to 6 uA, 5 pF, anode at vssa |
| vref | analog input | 0.30 V reference, which carries the photocurrent in sleep and in Start |
| vout | analog output | Held output |
| rtrim[5:0] | static input | Transimpedance trim code from the production trim at 27 C and 1.2 V. Rf is 0.728 R0 plus the code times 1.1% of R0 at typical |
| clk | digital input | 10 MHz |
| rst_n | digital input | Asynchronous reset, active low, released synchronously. Must be held low until vdda and vddd are within 1.08 V to 1.32 V, so that the ready hold powers up clear |
| wake | digital input | Request, a level, asynchronous to clk |
| ready | digital output | High while vout holds a settled sample, from the always-on ready hold. Cleared while wake or rst_n is low |

The ADC must connect its 2 pF sampling capacitor (through its 1 kOhm) to vout no later than the wake
request and keep it connected until it samples. A discharged capacitor connected after ready shares
its charge with the hold capacitor and halves the held value.

## Operation

The sequencer runs on its own rail, which a PMOS header from vddd powers only from a wake request
until ready. On the request the rail rises within about 15 ns, the sequencer's reset and wake
synchronisers fill on the next two clk edges, and it then counts 100 ns cycles of clk.

| Phase | Cycles | enable | preset | clamp | track | ready |
|---|---|---|---|---|---|---|
| Sleep | until wake, sequencer unpowered | 0 | 1 | 0 | 0 | 0 |
| Power-up | rail rise and two edges | 0 | 1 | 0 | 0 | 0 |
| Start | 7 | 1 | 1 | 1 | 1 | 0 |
| Settle | 18 | 1 | 0 | 0 | 1 | 0 |
| Hold | 1 | 1 | 0 | 0 | 0 | 0 |
| Ready | until wake falls, sequencer unpowered | 0 | 1 | 0 | 0 | 1 |

In Start the clamp shorts Rf and Cf, so the OTA follows vref while the bias comes up, and the hold
and ADC capacitors are precharged to vref. Releasing preset and clamp together leaves one step of
100 kOhm times the photocurrent, which settles in the closed loop. A wake that falls before ready
aborts to Sleep, and a wake held high after ready starts nothing until it has fallen. The
sequencer's flops are clocked only while one of them is to change (design notes, Sequencer clock
gate).

The always-on part, lismon_power, sits on vddd. It closes the header while wake and rst_n are high
and the ready hold is clear, so a wake that falls before ready removes the rail, which is the abort.
While the header is open the sequencer's reset is held and clk stops at one always-on NOR gate.
Isolation gates, each with the isolation signal as its controlling input, hold enable, clamp and
track low and preset high until the sequencer has been reset on a full rail and its reset
synchroniser has released. The ready hold, a latch of two NOR gates, is set by the sequencer's ready
and cleared while wake or rst_n is low, with the clear dominant. Once it is set the header opens, so
Ready with wake held high costs what Sleep costs. Every always-on gate is hand-drawn with stacked
NMOS and 0.3 um PMOS, and the SystemVerilog of rtl/lismon_power.sv gives the same functions (design
notes, Power gating of the sequencer).

Rf is a fixed rhigh of 0.728 R0 (R0 is the drawn 100 kOhm at typical) followed by a coarse and a fine
string of identical 1.1 kOhm rhigh units, so code 8k + j on rtrim[5:0] adds 8k + j units (1.1% of R0
each). The range is 0.728 to 1.42 R0. The tap switches sit at or near virtual ground, and the tap
decoder is powered only while enable is high, so the trim network draws 0.61 nA asleep at ff_hot.
While enable is low every tap is open and a park switch holds ota_out at iin. The production trim at
27 C and 1.2 V runs the product cycle at 3 uA and picks the code whose held output is nearest 0.600
V, so the amplifier's offset is trimmed with Rf (design notes, Trim).

## Sequencer layout

`make seq` takes rtl/lismon_seq.sv through the stock OpenROAD flow scripts for ihp-sg13g2 (flow/run.sh,
one core, under two minutes) into build/flow, and writes the final netlist with its extracted wire
capacitance as a subcircuit of kit cells for the supply testbench. The flow repairs and times the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. clk reaches only the
kit OR, which the flow leaves untouched, and the clock tree lies behind it. The flow's `make lvs`
fails as installed, so LVS of the sequencer is not run.

The flow testbench runs the flow from scratch and gives the following, from the final layout with
the flow's own extraction (`signoff sim signoff/lismon.toml flow --out build/sim/flow`, run on the
sequencer with its live output for the power gating).

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast | at least 0 ns | 9.288 ns (slow) |
| Worst hold slack, slow and fast | at least 0 ns | 0.1387 ns (fast) |
| Detailed-route violations | 0 | 0 |
| Cells, fill left out | | 80 |
| Cell area | | 1401 um² |

The setup figure is the 10 ns bound on the asynchronous wake paths. The constraints and the
layout are described in the design notes (Sequencer through the OpenROAD flow).

## Results

Every figure below comes from `signoff run signoff/lismon.toml` and `signoff run
signoff/lismon_core.toml`, run by `bash .ci/run` on a clean clone of commit ca5faed (started
2026-12-26 13:18 UTC, with an empty HOME and nothing else running on the 8-core machine), where
both ended in SIGNOFF PASS with all five planted faults caught. The run took 23 min 1 s and 7804 s
of user and 58 s of system CPU time (`/usr/bin/time`). Its longest benches were the linearity
bench (about 12 minutes a corner), the wake and supply benches (about 7 minutes) and the model
bench (about 6 minutes), and the spec stage took 908 s and the planted faults 374 s. lismon_core
is simulated as extracted from its layout (Magic, capacitance only), the feedback network, the
track-and-hold and the always-on part with its header as schematics, the sequencer in d_cosim in the
wake, held, linearity and model testbenches, and the routed sequencer as kit cells at transistor
level behind its header in the supply testbench, so every row's source is the extracted core with
schematic blocks around it. Each figure is the worst over the typical (tt, 1.2 V, 27 C), slow
(ss_cold, 1.08 V, 0 C) and fast (ff_hot, 1.32 V, 70 C) corners unless the row binds at typical
alone. Rf is trimmed at each corner's process before the wake, linearity, loop and noise runs
(codes 25, 7 and 54 at tt, ss_cold and ff_hot).

| Parameter | Limit | Result | Corner |
|---|---|---|---|
| Wake time, request to settled and held, 3 uA, the rail's power-up included | at most 10 us (stretch 5 us) | 2.838 us | every corner |
| Ready after settling (margin) | at least 0 us | 1.089 us | ss_cold |
| Ready after settling at 6 uA (project row) | at least 0.4 us | 0.9501 us | ss_cold |
| Held output at 3 uA | 0.594 V to 0.606 V | 0.59995 V | tt |
| Held output at 3 uA less 0.600 V, mean of 10 mismatch samples | within 1.5 mV | -0.587 mV | tt |
| Held output at 3 uA less 0.600 V, 3 sigma of 10 mismatch samples | at most 4.5 mV | 1.386 mV | tt |
| Nonlinearity, 60 nA to 6 uA | at most 0.2% of full scale | 0.01796% | ss_cold |
| Phase margin, 0, 3 and 6 uA | at least 55 deg | 62.41 deg | ff_hot |
| Input offset sigma, 30 fixed-seed samples | at most 2 mV | 0.831 mV | tt |
| Output noise, 1 Hz to 400 kHz, from .noise | at most 300 uVrms | 58.83 uVrms | tt |
| Active supply current, zero photocurrent | at most 30 uA | 28.16 uA | tt |
| Power-down supply current | at most 500 nA (stretch 50 nA at ff_hot) | 14.55 nA | ff_hot |
| Bias start-up to within 5% | at most 2 us | 0.2659 us | ss_cold |
| Bias start-up of the drawn core alone | at most 2 us | 0.2656 us | ss_cold |
| Model's settling against the transistors' | at most 10% | 2.03% | ss_cold |
| Model's settling ends before ready | at least 0 us | 1.053 us | ss_cold |
| Sequencer testbench failures, with the always-on part and a modelled rail | 0 | 0 | RTL, Icarus |
| Unknown outputs after reset | 0 | 0 | RTL, Icarus |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 ns | 9.291 ns | slow Liberty |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 ns | 0.1358 ns | fast Liberty |
| Sequencer detailed-route violations | 0 | 0 | routed layout |

The supply rows sum vdda and vddd, with lismon_logic (the always-on part, the header and the routed
sequencer, the final netlist of its OpenROAD flow with the flow's extracted wire capacitance) at
transistor level beside the extracted lismon_core through a whole wake. The active current is the
mean over the last 0.6 us of Settle, and the power-down current the worst of Sleep from a
discharged start, Ready with wake held high and Sleep after the wake. The split below comes from
the supply testbench of the same sign-off run.

| Corner | Active, vdda | Active, vddd | Power-down, vdda | Power-down, vddd | Power-down window |
|---|---|---|---|---|---|
| tt | 23.05 uA | 5.106 uA | 1.584 nA | 0.436 nA | Ready |
| ss_cold | 17.17 uA | 4.244 uA | 0.572 nA | 0.080 nA | Ready |
| ff_hot | 31.81 uA | 7.781 uA | 7.823 nA | 6.723 nA | Ready |

Both stretch goals are met: the wake takes 2.838 us against 5 us, and the power-down current at
ff_hot is 14.55 nA against 50 nA (445.9 nA before the sequencer was put behind its header). The
vddd part is the always-on gates and the header's off current, since the sequencer's rail is held
at 0 V between wakes. The receiver's vdda current asleep is 7.823 nA at ff_hot. The project's own
rows for the Start phase hold as well: at least 173 mV of headroom on every node (ss_cold), the
follower within 1.304 mV of vref (ff_hot), and 69.72 deg of phase margin in the follower (ff_hot).
The phase margin of the loop is 62.41 to 72.99 deg over the corners (81.43 deg at ss_cold with the
slower amplifier and Cf of 3.12 pF before). The 6 uA step settles at least 0.9501 us before ready
(ss_cold), where it settled 0.28 us before ready with the slower amplifier, and the wake testbench's
settling residue at the hold edge at 3 uA is within 0.05 mV at every corner.

The drawn core measures 94.6 by 59.4 um (5619.5 um2), with 282.1 fF of extracted wiring (18.1 fF on
first and 19.6 fF on mirror), zero DRC errors and an LVS match. Its nets are drawn one by one beside
their devices, and the mirror load is two units a side, A B B A between dummies (design notes,
Layout of lismon_core). The model's error is 0.595% at tt, 2.03% at ss_cold and 0.466% at ff_hot,
with its parameters fitted in the same run. doc/datasheet.rst gives the error budget and the characterisation behind
these rows. signoff/pending holds only the second transimpedance range, which the specification
puts later.

## Model

model/lismon.va is a Verilog-A model of the receiver for OpenVAF, with the pins of the lismon
subcircuit and two more, ota_out and bias, so it takes the place of xdut in the sequenced testbench.
It is continuous-time and uses no events. The sequencer's outputs and the trim code are read as
voltages. Its parts follow the circuit.

| Part | Model | Parameters, from the block simulations of the model testbench |
|---|---|---|
| Bias | First-order rise of the drop across Rbias once enabled, scaling every amplifier current | vrbias, tau_bias |
| First stage | tanh transconductance limited by its slew current, output conductance and capacitance | gm1, islew, vos, g1, c1, c_inn |
| Compensation | Rc in series with Cc from the first-stage output to ota_out | rc, cc |
| Second stage | Transconductance, output conductance and capacitance | gm2, g2, c2 |
| Feedback | Rf of the trim code in parallel with Cf while enabled, the park switch in its place while disabled, preset and clamp switches as their on-resistances | rf_code0, rf_step, cf, c_iin, c_out, r_preset, r_clamp, r_park |
| Track-and-hold | On-resistance, hold capacitor, pedestal and droop | r_track, c_hold, q_pedestal, i_droop |
| Supply | vdda current asleep and enabled | i_sleep, i_active |

The photodiode's 5 pF is the testbench's, on iin. Junction diodes at iin, ota_out and vout keep the
nodes near the rails while every switch is open. The model carries no noise, no mismatch and no
nonlinearity beyond its first stage's tanh, and it draws no vddd current, because the sequencer
stays in the testbench.

`make model` compiles it to build/model/lismon.osdi. The model testbench
(`signoff sim signoff/lismon.toml model --corner tt`) trims Rf as production would, simulates
lismon_core (extracted), lismon_feedback and lismon_th alone at the corner and fits every parameter,
then runs the transistor wake at 3 uA and the model through the same wake with the same sequencer and
trim code. Its settle_error_pct is held to 10% by the specification's model_agreement row.

`make model-records` runs the model testbench and the supply testbench at tt, ss_cold and ff_hot,
and with each corner's parameters runs the model through 61 wakes from 0 to 6 uA. lismon/records.py
writes the held output with its end-point and best-fit nonlinearity, and the average supply current
against the sampling rate from 1 Hz to one wake every 6.5 us, to doc/records/. The vdda part of that
current comes from the model. The vddd part is lismon_logic's (the always-on part, the header and the
routed sequencer), at transistor level in the supply run of the same corner: its current asleep, and
its charge from the wake edge until 1 us after ready, which includes charging the sequencer's rail
and its decoupling. doc/model_plots.py draws them into
doc/model_linearity.png and doc/model_supply_rate.png. These runs are outside CI.

## Usage

```
make        # builds the sequencer and the core's layout, runs the wake testbench at typical
make test   # the layout's own rules and pytest, then signoff run on each configuration in signoff/
```

Either command works on a fresh clone. The first Python step makes build/venv and installs the
packages of requirements.txt into it from the package index, again whenever requirements.txt
changes (`make venv` does only that). Every Python step of the Makefile runs in that venv, and the
Makefile puts build/venv/bin first on PATH, so the Python testbenches that `signoff` starts run in
it as well. `make pytest` runs the Python tests alone.

`make sizing` rewrites the gm/ID tables and `make crossing-vddd` runs the supply testbench at ff_hot
with vddd 50 mV below vdda. `make crossings` runs the startup, loop, linearity, switches, supply
and wake testbenches at the corners of crossings/lismon_crossings.toml and writes their table into the
design review (`CROSSING=` and `BENCH=` pick cases). `make mismatch` runs the wake testbench at 3 uA at typical with
30 mismatch samples (the datasheet case wake_3ua/tt_mismatch) and prints each sample's trim code,
the trim's and the wake's held output and their difference, then their summary. `make model-records` writes the model's records and
plots (see Model). `make datasheet-runs` runs the characterisation testbenches of
characterisation/lismon_datasheet.toml into build/datasheet, and `make datasheet` turns them into the
generated tables and plots of doc/datasheet.rst. These are outside CI. `make gds` writes the core's
layout to build/gds and `make rules` measures LU.b and the wide-metal spacing on it. `bash .ci/run`
installs GNU make and Python's venv module from the system's packages where they are missing, checks
for the design tools, makes build/venv and runs `make test`.

The project needs ngspice 45 with d_cosim and OSDI, OpenVAF, Icarus Verilog 13, Yosys with read_slang, KLayout, Python 3,
OpenROAD with its flow scripts at FLOW_HOME, GNU make and `signoff`, the sign-off
command installed on the design machine, together with the IHP SG13G2 PDK under PDK_ROOT. `signoff`
judges every figure against the specification's limits. Only a last line of SIGNOFF PASS is signed
off. signoff/pending lists what is not built yet, the second transimpedance range.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block |
| rtl/ | Sequencer |
| flow/ | OpenROAD flow script, configuration and constraints of the sequencer |
| tb/ | Sequencer testbenches, its d_cosim wrapper and the command testbench |
| benches/ | ngspice testbenches |
| lismon/ | gm/ID extraction, measurements, post-processing, the sequenced runs, the model's fit and records, the layout rules, the sequencer's kit-cell netlist and its flow testbench |
| model/ | Verilog-A model for OpenVAF |
| layout/ | gdstk script of lismon_core and the KLayout script of its device cells |
| crossings/ | Corners of the crossings run, outside CI |
| sizing/ | gm/ID tables, generated by lismon/gmid.py |
| signoff/ | Sign-off configurations of lismon and of the drawn core, the specification's limits and the open items |
| tests/ | pytest tests of the measurements, their inputs and the planted faults |
| doc/ | Design review, design notes, the layout's picture and the model's records and plots, each with its script |
