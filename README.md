# luntri

luntri is a self-calibrating 200 kHz triangular-current carrier for the class-D audio PWM of a low-power sky130 microcontroller. A MOS translinear loop in weak inversion turns the voltage on a 9 pF MIM capacitor, which swings about 60 mV, into a current that ramps linearly between 2 and 10 uA. A current-mode Schmitt trigger reverses the ramp at the two thresholds, and a 6-bit DAC on the loop's tuning current trims the frequency. It runs from 1.4 to 1.95 V and 0 to 70 C.

```
 iref ──► bias_dac ──┬── I_ref1, I_ref2 ───────────┐
 trim[5:0] ──►       ├── I_tun(code) ──────────────┤
                     ├── dump, cascode bias ───────┤
                     └── threshold and bias feed ──┼───────────┐
                                                   ▼           │
                     ┌──────────── luntri_core ────────────────┼──┐
                     │ translinear_loop ── I_tri (tri_gate) ───┼──┼──► output_mirror ──► iout
                     │  M1..M9, M2B      │                     ▼  │
                     │  I_C copies       └──────────► schmitt_trigger ──► sq
                     │      ▼                           │ dir       │
                     │ current_switch ◄─────────────────┘           │
                     │      │ ±I_C                                  │
                     │ V_TRI ── 9 pF cap_mim_m3_1                   │
                     └──────────────────────────────────────────────┘
```

M4's drain sits under the cascode MC4, so the carrier does not follow the supply, and the steered capacitor currents return to vss through the dump diode MD, outside the loop. The core (loop, switch, Schmitt trigger and capacitor) is drawn in Magic from the kit's device generators, with M1 to M4 and M2B as 8 by 2 um fingers in one common-centroid array. It measures 149.7 by 130.7 um (luntri_core.area_um2 = 19,567 um2 in `signoff run signoff/luntri_core.toml`).

![drawn core](doc/luntri_core.png)

The trim calibration logic (SystemVerilog) holds trim at 32 until sq runs steadily, then searches the code nearest to 200 kHz by successive approximation, counting 2 MHz cycles over 32 carrier periods at each step. It is simulated in Icarus Verilog against a real-number model of the carrier, and doc/calibration.rst describes both. Its self-checking testbench gives logic.failures = 0 and its reset test logic.unknown_outputs = 0 (`make logic`). The model testbench, which takes the model's parameters from the block simulations, and the OpenROAD flow of the logic are not built yet.

## Results

Figures from one `signoff run signoff/luntri.toml` at mid code in ngspice. The carrier, start-up and supply testbenches simulate the extracted core (Magic, capacitance only) with the bias DAC and the output mirror as schematics, so signoff reports them as met on the schematic. The block testbenches (stability, headroom, schmitt, dac, mirror) simulate schematics. Typical is tt, 1.8 V, 27 C; the worst corner is taken over typical, slow_cold (ss, 1.4 V, 0 C) and fast_hot (ff, 1.95 V, 70 C).

| Row | Limit | Typical | Worst | Testbench |
|---|---|---|---|---|
| Frequency at mid code | 190 to 210 kHz | 193.9 kHz | | carrier, extracted core |
| Frequency at mid code, 0 C and 70 C | 140 to 280 kHz | 202.1 / 181.1 kHz | 164.3 kHz (slow_cold, 70 C) | carrier, extracted core |
| Peak-to-peak output current | 6.8 to 9.2 uA | 8.85 uA | 8.90 uA (slow_cold) | carrier, extracted core |
| Duty cycle | 48.5 to 51.5% | 49.19% | 49.19% (typical) | carrier, extracted core |
| Deviation from a straight-line fit | at most 4% | 2.15% | | carrier, extracted core |
| Supply current | at most 60 uA | 46.0 uA | | carrier, extracted core |
| Frequency sigma over mean, 30 seeds | at most 5% | | 2.46% (slow_cold) | carrier, extracted core |
| Mismatch samples that oscillate | all | | 30 of 30 (slow_cold) | carrier, extracted core |
| Start-up after a 10 us supply ramp | at most 20 us | 2.4 us | 8.1 us (slow_cold) | startup, extracted core |
| Phase margin, follower loops | at least 45 deg | 75.4 deg | 68.0 deg (fast_hot) | stability, schematic |
| Phase margin, Schmitt trigger stage | at least 45 deg | 115.6 deg | 13.8 deg (fast_hot), missed | stability, schematic |
| Frequency at 1.2 V (stretch) | 140 to 280 kHz | 133.2 kHz, missed | | carrier, extracted core |

The project's own rows, from the same run:

| Row | Limit | Typical | Worst | Testbench |
|---|---|---|---|---|
| Turn reversal | at most 1% | 1.14% | 1.14% (typical), missed | carrier, extracted core |
| Duty cycle at 0 C and 70 C | 48.5 to 51.5% | 49.10 / 49.75% | 48.81% (fast_hot, 0 C) | carrier, extracted core |
| Peak to peak at 0 C and 70 C | 6.8 to 9.2 uA | 8.89 / 8.78 uA | 8.90 uA (slow_cold, 0 C) | carrier, extracted core |
| Duty cycle, 30 seeds | 48.5 to 51.5% | | 49.06 to 50.73% (slow_cold) | carrier, extracted core |
| Peak to peak, 30 seeds | 6.8 to 9.2 uA | | 9.38 uA (slow_cold), missed | carrier, extracted core |
| Frequency change from 1.4 to 1.95 V | at most 3% | 1.29% | | supply, extracted core |
| Headroom with I_tri at 13 uA | at least 50 mV | 81.2 mV | 76.7 mV (slow_cold) | headroom, schematic |
| Schmitt decision delay, 2 and 5 uA/us | at most 50 ns | 44.2 ns | 49.9 ns (slow_cold) | schmitt, schematic |
| Schmitt upper threshold | 9.7 to 10.3 uA | 10.15 uA | 10.18 uA (slow_cold) | schmitt, schematic |
| Schmitt lower threshold | 1.94 to 2.06 uA | 2.010 uA | 1.982 uA (fast_hot) | schmitt, schematic |
| Tuning DAC DNL | at most 0.5 LSB | 0.016 LSB | 0.037 LSB (fast_hot) | dac, schematic |
| DAC mid-code DNL, 3 sigma of 30 seeds | -0.5 to 0.5 LSB | -0.36 / 0.35 LSB | | dac, schematic |
| Output mirror gain error | at most 2% | 0.82% | 1.47% (slow_cold) | mirror, schematic |

The drawn core passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/luntri_core.toml`, and its carrier runs at 180.6 to 199.6 kHz over the three corners there. The rows still missed, and every part not built yet, are listed with their reasons in signoff/pending. The 300-seed mismatch run and the corner crossings are recorded in doc/design_notes.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | |
| iref | input | 1 uA reference, drawn out of the pin |
| trim0 to trim5 | input | trim code, trim5 the MSB, 32 is mid code |
| iout | output | triangular current, 2 to 10 uA, into the PWM comparator's input |
| sq | output | CMOS square, high while the current rises |

## Set-up

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the sky130A kit under $PDK_ROOT, and Icarus Verilog and Yosys for the logic. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which lists what is not met or not built yet, each with its reason.

Simulate the carrier at typical once and print its figures:

    make carrier

Draw the core into build/layout/ (and render it with `make layout-plot`):

    make layout

Longer runs, outside CI: `make mismatch300` (the carrier at slow_cold over 300 seeds) and `make crossings` (the block testbenches at the corner crossings).

Run the tests that CI runs (the measurement tests, then `signoff run` on each configuration in signoff/):

    python3 -m pip install -r requirements.txt
    make test

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; blocks outside the drawn core carry estimated wire loads |
| benches/ | ngspice testbenches |
| rtl/ | trim calibration logic (SystemVerilog) |
| model/ | real-number carrier model (SystemVerilog) |
| tb/ | logic testbenches and the single-search top for the model |
| luntri/ | carrier, start-up and supply measurements, logic bench (Python) |
| tests/ | pytest suite, corner crossings (cases/) and planted faults (faults/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn core (`make layout`) |
| doc/ | design review, design notes, the drawn core and the trim calibration |
