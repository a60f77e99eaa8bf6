# lastrack

lastrack is one slice of a die-to-die port in IHP SG13G2 1.2 V CMOS. It sends
one differential data bit at 2 Gb/s NRZ and a forwarded 1 GHz clock over a
12 mm coupled stripline on an organic package. The receiver senses the line
current with a common-gate front end, makes quadrature clocks from the
forwarded clock with an RC polyphase filter, and places the sampling phase with
a 6-bit current-mode phase interpolator. Two data and two error StrongARM
slicers with capacitor trim decide at half rate, and CMOS deserialisers hand
16 decisions per 250 MHz cycle to the logic. The Mueller-Muller loop locks the
error slicers, and a 7-bit trimmed delay on each data slicer's clock, set by
a scan of the eye at bring-up, puts the data slicers on the eye centre. Every block of the data path is a
hand-written SPICE subcircuit in `cells/`.

```
 tx_word[15:0] @125M                                                        rx_word[15:0] @125M
      |                                                                              ^
 [logic: PRBS, gearbox 16->8 @250M]                                         [logic: gearbox, FIFO, loop]
      |  even[3:0] odd[3:0]                                                   ^ 16 decisions @rclk_250
 [tx_serialiser x2]->[tx_mux2]->[tx_sst]->pad~~~ data pair ~~~pad->[rx_front_end]->[4 slicers+trim]->[rx_deserialiser x4]
 ckref 1G->[tx_clock_input]->[tx_clock_divider]        |                                ^ clk                  ^ rclk_250
      1010->[tx_mux2]->[tx_sst]->pad~~~ clock pair ~~~pad->[rx_front_end]->[rx_polyphase]->[pi_input_buffer]
                                                                  ->[pi_core]->[pi_output_buffer]->[rx_clock_tree]->[rx_clock_divider]
```

## Results

Every figure below but the wake bench's comes from one `signoff run
signoff/lane.toml`, the command that CI runs, in `.ci/run` on a clean clone of
cea9729 with an empty HOME. "Schematic" means that every block is a transistor
subcircuit with estimated wire loads; nothing is extracted yet. "Model" means
the C++ link model around the Verilated logic, built from block measurements
on the schematic at the same corner. Devices are noiseless in a transient
run, so the 135 to 142 compared bits a corner show that the lane carries data
at the logic's codes, not that its error rate is low. The model's error rate
is an estimate with 0.01 UI rms random jitter, the measured front-end noise
and 8 mV sigma slicer offsets (Model page).

| Row | Limit | Result | Corner | Bench | From |
|---|---|---|---|---|---|
| PRBS7 errors through both channels, at the logic's codes | 0 | 0 of 135 bits | tt | lane | schematic |
| | | 0 of 139 bits | ss_hot | lane | schematic |
| | | 0 of 139 bits | ss_cold | lane | schematic |
| | | 0 of 142 bits | ff_cold | lane | schematic |
| Eye height at the slicer inputs | at least 80 mV | 269.1 mV (271.6 mV at ss_cold) | ss_hot | lane | schematic |
| Eye width at the slicer inputs | at least 0.55 UI | 0.901 UI (0.926 UI at ss_cold) | ss_hot | lane | schematic |
| Model against transistors, eye height | within 20 % | 1.5 to 4.9 % | every corner | lane | model and schematic |
| Model against transistors, eye width | within 20 % | 0.1 to 5.1 % | every corner | lane | model and schematic |
| Jitter tolerance at 2 MHz, 1e-12 estimated | at least 0.3 UIpp (stretch 0.5) | 0.47 UIpp (0.55 at ss_hot) | ss_cold | model | model |
| First error-free word after idle | at most 64 words | 44 words | every corner | model | model |
| Level codes left at lock | at least 4 | 32 codes (33 to 37 at the others) | ff_cold | model | model |
| Energy per bit, every transistor block | at most 22 pJ/b | 13.4 pJ/b (13.43) | tt | lane | schematic |
| Slicer input common mode | 0.85 to 0.95 V | 0.901 V (0.852 to 0.941 V over the corners) | tt | lane | schematic |
| Trim span at codes 0 and 31, every slicer driven by the front end | at least 40 mV | 78.0 mV (up to 114.1 mV at the other corners) | ss_cold | slicer | schematic |
| Offset after trim, worst of the four slicers, front end included | at most 12 mV | 5.18 mV (1.68 to 5.18 over the 16 samples), with the rounding step's votes taken as expected counts; 9.71 mV at the codes before rounding | tt, 16 mismatch samples | trim | schematic |
| Offset before trim, worst of the four slicers (stretch) | at most 40 mV | 30.5 mV | tt, 16 mismatch samples | trim | schematic |
| Front end's output offset, sigma (project row) | at most 8 mV | 4.55 mV | tt, 40 mismatch samples | frontend | schematic |
| Front end's offset change from -40 to 125 C, sigma (project row) | at most 3 mV | 2.38 mV | tt, 40 mismatch samples | frontend | schematic |
| Front end's smallest sink headroom, Vds less Vdsat (project row) | at least 50 mV | 59.3 mV (90.8 to 171.4 at the others) | ss_hot | frontend | schematic |
| Trim threshold step from code 15 to 16, smallest slicer (project row) | at least 2.5 mV | 7.5 mV | tt | slicer | schematic |
| Bias settled within 2 % after `bias_en` | at most 100 ns | 85.8 ns | tt | wake | schematic |
| Gated clock pulses under 400 ps from step 13 through idle entry, codes 8, 24, 40, 56 | 0 | 0 | tt | wake | schematic |
| Channel loss at 1 GHz, 100 ohm ports | 4.9 to 5.1 dB | 5.01 dB | tt | channel | schematic |
| Channel's in-band differential impedance at 1 GHz (reported) | none | 219.5 ohm | tt | channel | schematic |
| Pad and ESD capacitance at 0.6 V | 200 to 210 fF | 202.9 fF | tt | channel | schematic |
| Data slicers' distance from their eye centre at 1e-12 (project row) | at most 16 ps | 14.5 ps (3.5 to 13.5 ps at the others) | ff_cold | model | model |
| Bring-up under 2 MHz jitter (project row) | at least 0.3 UIpp | 0.50 UIpp | ss_hot and ss_cold | model | model |
| Gated clock pulses under 400 ps at wake (project row) | 0 | 0 | every corner | gate | schematic |
| Logic bench cases failed | 0 | 0 of 35 | none | logic | model |
| Unknown logic outputs after reset | 0 | 0 | none | logic | Icarus |

The energy stretch row is missed, 13.4 pJ/b against 12 pJ/b; the clock tree's
offset lines take 1.4 pJ/b of it (Energy page). The jitter tolerance's stretch
row, 0.5 UIpp, is met at ss_hot and missed at ss_cold (0.47 UIpp). The wake
bench runs in CI; its figures come from `make wake` on 6fb839c, the same
bench alone at tt (11.5 CPU minutes, Wake page).

The lane ran at these codes, which the logic settled to on the model under
the lane's own conditions (no sinusoidal jitter, drift or mismatch):

| Corner | Interpolator code | Trims (de, do, ee, eo) | Level | Data offsets (de, do) |
|---|---|---|---|---|
| tt | 57 | 15, 15, 15, 15 | 29 | 58, 58 |
| ss_hot | 52 | 15, 15, 15, 15 | 25 | 61, 60 |
| ss_cold | 53 | 15, 15, 15, 15 | 30 | 63, 62 |
| ff_cold | 9 | 16, 16, 16, 16 | 31 | 54, 53 |

`doc/model_training_tt.png` is a bring-up on the model at tt, drawn by
`doc/plots/training.py` from `tests/cases/model_tt.params`, and
`doc/model_bathtub_ss_hot.png` is the model's bathtub at ss_hot, drawn by
`doc/plots/bathtub.py` from the parameters that the `model` bench measured
at ss_hot. The eyes at the slicer inputs over the compared bits,
`doc/lane_eye_tt.png` and `doc/lane_eye_ss_hot.png` (schematic), are drawn by
`doc/plots/lane_eye.py` from the lane waveforms of that run. The channel's
loss is in `doc/channel_loss.png`. The energy of each block group is on the Energy page, and each
bench's CPU time on the CPU page.

The channel's differential impedance is 100 ohm only without loss. With
5 dB of conductor loss over 12 mm, the line's in-band impedance at 1 GHz is
about 220 ohm and its Sdd11 about -6 dB, so part of the 5 dB is mismatch
(Blocks page).

The interpolator rows are met on the schematic where their bench ran, but
that bench runs outside CI, because its transistor runs cost more than CI's
200 CPU minutes can hold beside the lane. `make pi-sweep` runs the 64
interpolator codes through the clock chain from the pads at every corner
(Interpolator page). The offset trim bench runs in CI over its 16 mismatch
samples at tt, and the `frontend` bench holds the front end's offset, its
drift over temperature and its headroom (rx_front_end offset note). Trims
made at one end of the temperature range leave at most 11.3 mV at the other
(`make trim-s5`, Trim page), with the rounding step's votes taken as expected
counts, as in the row above. The interpolator is not drawn yet and the flow is not built. The
full list of what is not met or not built yet is `signoff/pending`, which the
test command prints. Each block's own deck also ran at the crossed corners
(Crossed corners page).

## Getting started

The project needs the tools of this machine: ngspice 45, g++, make, python3
with NumPy, Verilator, Icarus Verilog, Yosys with read_slang, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the
figures against the locked limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list.

Run the lane at the typical corner and print its figures:

```
make lane
```

Run the project's tests, then the whole sign-off, and print the pending list:

```
make test
```

CI runs `bash .ci/run`, which installs what it uses, runs `make test` and
prints its CPU and wall time. A clean clone of 6fb839c took 111.1 CPU
minutes and 21.8 minutes on 8 cores with nothing else on the machine, within
the 200 CPU minutes that CI is held to (CPU page).

`make lane CORNER=ss_cold` runs another corner. These make targets run
outside CI and write their logs in `build/`: `make pi-sweep` (the interpolator
at every corner, about 25 to 40 CPU minutes a corner), `make trim-samples`
(the offset trim over 16 samples, as CI runs it), `make trim-ss-cold` (the same
at ss_cold), `make trim-s5` (trimmed at one end of the temperature range and
measured at the other, both ways), `make wake` (the wake bench of CI alone at
tt, about 12 CPU minutes), `make wake-sweep` (the enable time across 1 ns at each wake code,
about 3 CPU hours) and `make crossed` (every block deck at the crossed
corners). `make model-params` measures
the blocks at tt and writes `tests/cases/model_tt.params`, the parameters
that the logic bench runs on. `python3 benches/logic.py` runs the logic bench
on its own, and `make model-all PARAMS=FILE` runs the model's figures on one
parameter file.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/` | the TX, RX and lane levels that connect the cells, with wire loads |
| `rtl/` | the logic, `lastrack_logic`, one SystemVerilog module a file |
| `model/` | the C++ link model around the Verilated logic, and the eye, error-rate, bit and PRBS code |
| `benches/` | the lane and model bench (`lane.py`), the block measurements (`measure.py`), the pi, trim and wake benches, the logic bench (`logic.py` and `logic/`), the channel, slicer and gate decks, and each block's own deck in `benches/blocks/` |
| `tests/` | g++ and Python tests, the Icarus reset test and synthesis check, the planted faults and the test inputs in `cases/` |
| `signoff/` | the lane's configuration, its locked limits and the pending list |
| `mk/` | the make rules of the logic, the model, the eye code, the measurements, and the pi, trim, wake and crossed-corner runs outside CI |
| `doc/` | block interfaces, the Logic, Model, Interpolator, Trim, Wake, Energy, CPU and Crossed corners pages, the design review, design notes |

## The lane and model benches

`benches/lane.py` is both benches. Each first measures the blocks at its
corner with `benches/measure.py` (about 5 CPU minutes): the clean data pulse
response from the TX select edge to the slicer inputs, the slicers' kickback
and clock edges, the interpolator's phase at all 64 codes by `.ac`, the trim
and level DAC curves, the front end's noise, the bias settling and the data
slicers' clock offset at all 128 offset codes. It writes
them as the model's parameter file and runs the link model with the logic.

As `model` it prints the model's figures: the jitter tolerance at 2 MHz, the
bring-up tolerance, the word clocks from leaving idle to the first error-free
word, the level margin and the data slicers' distance from their eye centre.
As `lane` it trains the logic on the model under the lane's own conditions,
then runs the whole transistor lane once at the trims, interpolator code,
level and data offsets that the logic settled to. The lane deck starts
from an operating point, settles for 12 ns and carries PRBS7 through both
channels, with 128 compared bits after an 8-bit alignment preamble. The bench
recovers the bits from the deserialiser outputs at `rclk_250`, aligns them and
counts the errors, measures the eye at the slicer inputs over the compared
bits and at each slicer's own clock edge, and the energy of each block group.
It asks the model for its eye over the same bits at the same codes and prints
the difference. No code is searched on transistors, and a lane that errs is
reported as it is.
