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

RESULTS_TABLE

The full list of what is not met or not built yet is `signoff/pending`, which
the test command prints.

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

`make lane CORNER=ss_cold` runs another corner. The lane at one corner takes
roughly half an hour of one core.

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
4. It runs PRBS7 through both channels with a 96-bit preamble for settling and
   alignment and 136 compared bits, recovers the bits from the deserialiser
   outputs at `rclk_250`, aligns them on the preamble and counts the errors.
   If the sampling phase lands more than 0.15 UI from the eye centre, it
   corrects the code with the measured step and runs again.

It prints the errors, the bits compared, the eye at the slicer inputs, the
energy per bit of each block group and in all, the slicer input common mode,
and the codes it used. Devices are noiseless in a transient run, so a
run of 136 bits shows that the lane works, not that its error rate is low.
