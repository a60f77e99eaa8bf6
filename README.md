# lastrack

lastrack is one slice of a die-to-die port in IHP SG13G2 1.2 V CMOS. It sends
one differential data bit at 2 Gb/s NRZ and a forwarded 1 GHz clock over a
12 mm coupled stripline on an organic package. The receiver senses the line
current with a common-gate front end, makes quadrature clocks from the
forwarded clock with an RC polyphase filter, and places the sampling phase with
a 6-bit current-mode phase interpolator. Two data and two error StrongARM
slicers with capacitor trim decide at half rate, and CMOS deserialisers hand
16 decisions per 250 MHz cycle to the logic. Every block of the data path is a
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

The figures below are from the schematic: every block is a transistor
subcircuit with estimated wire loads, and nothing is extracted yet. Each names
the bench and corner that made it in `signoff run signoff/lane.toml`, the
command that CI runs, from a clean clone of this tree. Devices are noiseless
in a transient run, so about 150 compared bits a corner show that the lane
carries data, not that its error rate is low.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| PRBS7 errors through both channels | 0 | 0 of 147 bits | tt | lane |
| PRBS7 errors through both channels | 0 | 0 of 148 bits | ss_hot | lane |
| PRBS7 errors through both channels | 0 | 0 of 150 bits | ss_cold | lane |
| PRBS7 errors through both channels | 0 | 0 of 149 bits | ff_cold | lane |
| Eye height at the slicer inputs | at least 80 mV | 360 mV (369 mV at ss_cold, 388 mV at tt) | ss_hot | lane |
| Eye width at the slicer inputs | at least 0.55 UI | 0.884 UI (0.916 UI at ss_cold, 0.938 UI at tt) | ss_hot | lane |
| Energy per bit, every transistor block | at most 22 pJ/b | 11.8 pJ/b | tt | lane |
| Slicer input common mode | 0.85 to 0.95 V | 0.908 V (0.870 V to 0.939 V over the corners) | tt | lane |
| Trim span at codes 0 and 31 | at least 40 mV | 72.1 mV (68.0 mV at ss_cold) | every corner | slicer |
| Channel loss at 1 GHz, 100 ohm ports | 4.9 to 5.1 dB | 5.01 dB | tt | channel |
| Pad and ESD capacitance at 0.6 V | 200 to 210 fF | 202.9 fF | tt | channel |
| Gated clock pulses under 400 ps at wake | 0 | 0 (narrowest 500 ps) | every corner | gate |

The eyes at tt and ss_cold are in `doc/lane_eye_tt.png` and
`doc/lane_eye_ss_cold.png`, made by `doc/plots/lane_eye.py` from the
waveforms of that run, and the channel's loss is in `doc/channel_loss.png`,
made by `doc/plots/channel_loss.py`. The energy of each block group is on the
Energy page in `doc/`.

The interpolator is not drawn yet, the logic and the link model are not built,
so the jitter, wake, interpolator and offset rows are open. The full list of
what is not met or not built yet is `signoff/pending`, which the test command
prints.

## Getting started

The project needs the tools of this machine: ngspice 45, g++, make, python3
with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges the figures against the locked limits. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on the pending list.

Run the lane at the typical corner and print its figures:

```
make lane
```

Run the project's tests, then the whole sign-off, and print the pending list:

```
make test
```

`make lane CORNER=ss_cold` runs another corner. The lane bench at one corner
takes about an hour of one core, and `make test` runs the four corners side by
side.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/` | the TX, RX and lane levels that connect the cells, with wire loads |
| `benches/` | the lane bench (`lane.py`), the channel and slicer decks, and each block's own deck in `benches/blocks/` |
| `model/` | C++ bit recovery, PRBS, eye measurement and the lane bench's tools |
| `tests/` | g++ and Python tests, run by `tests/run_tests.sh` |
| `signoff/` | the lane's configuration, its locked limits and the pending list |
| `doc/` | block interfaces, the design review, design notes |

## The lane bench

The bench `lane` runs at one corner in four steps, all on transistors:

1. It finds each slicer's trim by a 5-step successive approximation, with the
   data line held at VDD/2 by the driver's `mid` and one decision a step.
2. It runs the lane briefly at interpolator code 0, measures the eye centre at
   the slicer inputs and the slicer clock's phase, and picks the code that
   moves the clock to the eye centre at the nominal 15.6 ps a code.
3. It sweeps the level DAC over its 64 codes and sets the error level nearest
   the mean of the ones.
4. It runs PRBS7 through both channels with an 88-bit preamble for settling and
   alignment and at least 127 compared bits, recovers the bits from the deserialiser
   outputs at `rclk_250`, aligns them on the preamble and counts the errors.
   If the sampling phase lands more than 0.15 UI from the eye centre, it
   corrects the code with the measured step and runs again.

It prints the errors, the bits compared, the eye at the slicer inputs, the
energy per bit of each block group and in all, the slicer input common mode,
and the codes it used.
