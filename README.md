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

The calibration state machine, the real-number model and the drawn core are not built yet.

## Results

Figures at typical (tt, 1.8 V, 27 C), mid code, from the schematic in ngspice. Each names the testbench of `signoff run signoff/luntri.toml` that made it.

| Row | Limit | Typical | Testbench |
|---|---|---|---|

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

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the sky130A kit under $PDK_ROOT. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which lists what is not met or not built yet, each with its reason.

Simulate the carrier at typical and print its figures:

    make carrier

Run the tests that CI runs (the measurement tests, then `signoff run` on each configuration in signoff/):

    python3 -m pip install -r requirements.txt
    make test

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, with estimated wire loads |
| benches/ | ngspice testbenches |
| luntri/ | carrier measurement (Python) |
| tests/ | pytest suite |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design notes |
