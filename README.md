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

M4's drain sits under the cascode MC4, so the carrier does not follow the supply, and the steered capacitor currents return to vss through the dump diode MD, outside the loop. The core (loop, switch, Schmitt trigger and capacitor) is drawn in Magic from the kit's device generators, with M1 to M4 and M2B as 8 by 2 um fingers in one common-centroid array. It measures 150.6 by 123.1 um (luntri_core.area_um2 = 18,534 um2 in `signoff run signoff/luntri_core.toml` at commit a635851). The Schmitt trigger compares a half copy of I_tri with 1 or 5 uA of threshold units on a clamped node and holds no amplifier loop: its hysteresis is positive feedback.

![drawn core](doc/luntri_core.png)

The trim calibration logic (SystemVerilog) holds trim at 32 until sq runs steadily, then searches the code nearest to 200 kHz by successive approximation, counting 2 MHz cycles over 32 carrier periods at each step. A carrier too slow for any code to bring to 200 kHz (below about 129 kHz, as with a missing reference) ends the search at once with done and fault. It is simulated in Icarus Verilog against a real-number model of the carrier whose parameters are fitted to block simulations at the same corner, and it goes through the stock OpenROAD flow on sky130hd. doc/datasheet.rst is the datasheet; doc/calibration.rst, doc/model.rst, doc/layout.rst and doc/flow.rst describe the logic, the model, the drawn core and the flow.

## Results

The datasheet's main figures, from one `signoff run signoff/luntri.toml` at commit 00ccc33 in ngspice and Icarus, at mid code. The carrier, start-up and supply testbenches simulate the extracted core (Magic, capacitance only) with the bias DAC and the output mirror as schematics, so signoff reports them as met on the schematic. The stability testbench simulates schematics. The trim rows run the real-number model fitted to the extracted core. Min and max are over typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.4 V, 0 C) and fast_hot (ff, 1.95 V, 70 C), and over 0 and 70 C where the row says so.

| Parameter | Limit | Min | Typ | Max | Source |
|---|---|---|---|---|---|
| Frequency, 1.8 V, 27 C | 190 to 210 kHz | | 198.2 kHz | | extracted core |
| Frequency untrimmed, 0 and 70 C | 140 to 280 kHz | 164.5 kHz | 198.2 kHz | 230.7 kHz | extracted core |
| Peak to peak of iout | 6.8 to 9.2 uA | 8.58 uA | 8.65 uA | 8.71 uA | extracted core |
| Duty cycle, corners | 48.5 to 51.5% | 48.86% | 49.29% | 50.09% | extracted core |
| Duty cycle, 0 and 70 C (own row) | 48.5 to 51.5% | 48.46%, missed | | 50.37% | extracted core |
| Deviation from a straight line | at most 4% | | 2.15% | | extracted core |
| Supply current, 1.8 V, 27 C | at most 60 uA | | 32.8 uA | | extracted core |
| Frequency sigma over mean, 30 seeds | at most 5% | | 2.16% (slow_cold) | | extracted core |
| Mismatch samples that oscillate | all | | 30 of 30 (slow_cold) | | extracted core |
| Peak to peak over 30 seeds (own row) | 6.8 to 9.2 uA | 8.31 uA | | 9.07 uA | extracted core |
| Start-up after a 10 us ramp | at most 20 us | 1.17 us | 2.27 us | 8.05 us | extracted core |
| sq pulses under 100 ns at power-up (own row) | 0 | | 0 | | extracted core |
| Phase margin, follower loops | at least 45 deg | 68.0 deg | 75.4 deg | | schematic |
| Schmitt decision delay, 2 and 5 uA/us (own row) | at most 50 ns | 15.9 ns | 46.4 ns | 48.5 ns | schematic |
| Schmitt trigger supply current (own row) | at most 8 uA | | 7.58 uA | | schematic |
| Trimmed frequency | 196 to 204 kHz | 198.64 kHz | 200.91 kHz | 200.91 kHz | model |
| Reset release to done | at most 1500 us | 955 us | 1059 us | 1077 us | model |
| Transistors against the model at the chosen code | at most 3% | 0.00% | 0.18% | 0.23% | model, extracted core |
| Logic testbench failures, unknown outputs after reset | 0 | | 0, 0 | | Icarus |
| Flow violations, setup and hold slack (5% derate) | 0, at least 0 ns | | 0, 8.56 ns, 0.111 ns | | OpenROAD |
| Frequency at 1.2 V (stretch) | 140 to 280 kHz | | 136.7 kHz, missed | | extracted core |

Rows of the project's own that miss: the duty cycle at fast_hot and 0 C (48.46%), and the Schmitt thresholds' three-sigma bands over 30 mismatch samples at slow_cold (9.33 to 10.70 uA and 1.858 to 2.248 uA, schematic). The datasheet has every row, the trim at each corner and temperature, a noise estimate and the curves. The drawn core passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/luntri_core.toml`, and its carrier runs at 184.9 to 203.5 kHz over the three corners there (clean-clone CI run at commit 9bb951b). The rows still missed are listed in signoff/pending and doc/design_notes.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | |
| iref | input | 1 uA reference, drawn out of the pin |
| trim0 to trim5 | input | trim code, trim5 the MSB, 32 is mid code |
| iout | output | triangular current into the PWM comparator's input. It turns near 10 uA at the top and below 2 uA at the bottom, because the ramp runs on past each Schmitt threshold while the trigger decides and the switch reverses. Its peak to peak is given under Results. |
| sq | output | CMOS square, high while the current rises |

## Set-up

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the sky130A kit under $PDK_ROOT, Icarus Verilog and Yosys for the logic, and OpenROAD with the OpenROAD-flow-scripts under $FLOW_HOME for its flow. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which lists what is not met or not built yet, each with its reason.

Simulate the carrier at typical once and print its figures:

    make carrier

Draw the core into build/layout/ (and render it with `make layout-plot`):

    make layout

Run the logic testbench, the model fit with its trim search at one corner, or the flow of the logic:

    make logic
    make model CORNER=slow_cold
    make flow

Longer runs, outside CI: `make mismatch300` (the carrier at slow_cold over 300 seeds) and `make crossings` (the block testbenches at the corner crossings). `make plots` draws the datasheet curves from the last signoff run, with the packages of requirements-doc.txt.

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
| luntri/ | carrier, start-up and supply measurements, logic and model testbenches, datasheet curves (Python) |
| tests/ | pytest suite, corner crossings (cases/) and planted faults (faults/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn core (`make layout`) |
| flow/ | OpenROAD flow script, configuration and constraints of the trim logic |
| doc/ | datasheet, design review, design notes, the trim logic, the model, the drawn core and the flow, with their figures |
