Carrier model and its testbench
===============================

The calibration logic is verified against carrier_model.sv, a real-number
model of the carrier, because a trim search of 32-period counts takes
about a millisecond and is far too long for the transistors. The model
ramps I_tri up at s_up = K_UP I_tun(code) and down at s_dn = K_DN I_tun(code),
and reverses at I_HI + s_up T_HI and at I_LO - s_dn T_LO. Its frequency at a
code is therefore::

    f = 1 / (P / s_up + P / s_dn),   P = I_HI - I_LO + s_up T_HI + s_dn T_LO

The model testbench (bench ``model``, ``python3 -m luntri.model_bench``)
fits these parameters to the transistors at every corner, runs the trim
search of trim_calibration against the fitted model in Icarus, and then
simulates the transistor carrier at the code that the search chose.

Fitted parameters
-----------------

Every parameter comes from ngspice runs that the testbench makes at the
corner and temperature being trimmed. They include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core is its extracted layout, and bias_dac,
output_mirror, the Schmitt trigger alone and the current switch are
schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - ITUN_FILE
     - I_tun at each of the 64 codes, in uA
     - DC sweep of bias_dac fed by the reference fixture, with the itun
       pin held at its mean level in the carrier run
   * - K_UP, K_DN
     - up and down slope per uA of I_tun, in 1/us
     - carrier at code 32, slope of iout divided by I_tun(32)
   * - I_HI, I_LO
     - static thresholds, in uA of iout
     - Schmitt trigger on a slowed triangle, read on iout
   * - T_HI, T_LO
     - time from a threshold to the turn, in us
     - (peak - I_HI) / s_up and (I_LO - trough) / s_dn
   * - T_START
     - time from the end of the supply ramp to the first settled trough
     - carrier at code 32
   * - I_MID
     - I_tun(32), used by the model only without ITUN_FILE
     - bias_dac sweep

The carrier run is the luntri top of the carrier testbench at code 32: a
2 us supply ramp, the reference fixture, trim bits through buffer cells,
the PWM comparator's input on iout and a flip-flop on sq. The fit waits
12 us after the ramp, then takes the periods from the first one after which
every period stays within 1% of the later ones. At least three are needed.
Each ramp is fitted with a straight line over its central 80%, as the
carrier measurement does. The turns of the transistor carrier are rounded,
so the extremes of iout lie inside the triangle of the fitted ramps. A model
that turned at those extremes ran 4.3% fast at typical. The model therefore
turns where the fitted ramps meet. At typical and 27 C these points are
10.63 and 1.40 uA, while the extremes of iout are 10.35 and 1.51 uA.

The thresholds are read on iout, the same copy as the slopes. The
Schmitt trigger schematic is driven as in the schmitt testbench, with an
M9 stand-in on tri_gate and a sink that crosses each threshold at a
fortieth of the carrier slope. The real output_mirror also sits on tri_gate
with the PWM comparator's input as its load, and the threshold is the
value of iout at the moment dir crosses vdd/2. The mirror's gain error is
then common to the thresholds, the slopes and the turn levels. T_HI and
T_LO come out at 125 to 190 ns, well above the 50 ns decision delay of the
trigger, because they also carry the rounding of the turns and the longer
decision of the extracted trigger.

Each corner is fitted and trimmed at its own temperature and again at
0 C and 70 C, with every block run at that temperature. The decks set the
temperature with a ``.temp`` line after the header, which replaces the
header's own. An ``.options temp`` line does not.

Trim and agreement
------------------

tb/trim_run.sv is compiled with the fitted parameters and run from rst_n,
with the model started at t = 0 and rst_n released at 1 us. It prints the
chosen code, fault, the time from reset release to done, and the model's
frequency over 32 periods at the held code. The testbench checks that this
frequency is within 0.2% of the formula above, so that the model reads its
parameters as they were fitted. The transistor carrier is then simulated at
the chosen code. Where the search ends at 32, the fitting run at code 32 is
used again, since the deck is the same. The agreement is
``100 |f_transistor - f_model| / f_transistor``.

At the typical corner and 27 C the transistors are also run at codes 16
and 48, and the model at 16, 32 and 48 with ``+fixed_code``. The largest
error of the three is code_error_pct.

The judged figures of a corner are the worst over its temperatures. For
trimmed_khz that is the one farthest from 200 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - trimmed_khz
     - trimmed_frequency
     - model frequency at the chosen code, farthest from 200 kHz
   * - done_us
     - trim_time
     - longest time from reset release to done
   * - agreement_pct
     - model_agreement
     - largest model error at the chosen code
   * - code_error_pct
     - model_codes (typical)
     - largest model error at codes 16, 32 and 48
   * - faults
     - trim_faults
     - searches of the corner that end with fault
   * - range_error_pct
     - trim_range
     - largest error of the model carriers from 140 to 280 kHz, in % of
       200 kHz
   * - range_faults
     - trim_range_faults
     - model carriers from 140 to 280 kHz that end with fault
   * - NAME_0c, NAME_27c, NAME_70c
     -
     - each temperature's figures, fitted parameters and untrimmed frequency

A simulation that fails, a record that cannot be fitted and a figure
that is not printed all end the testbench with exit status 1 and no
figures.

Results
-------

The trimmed frequency, code, done time and agreement at each corner and
temperature are tabled in the datasheet (section "Trim at every corner and
temperature"), from the model bench of ``signoff run signoff/luntri.toml``
at commit 00ccc33. In that run the judged figures are 198.64 kHz
(fast_hot, 0 C), 1076.8 us (fast_hot, 70 C) and 0.23% (fast_hot, 0 C),
against 196 to 204 kHz, 1500 us and 3%, and no search ends with fault.

At typical and 27 C the model is within 0.28% of the transistors over the
trim range (same run; transistors on the extracted core): 0.28% at code 16,
0.01% at code 32 and 0.16% at code 48.

The fitted slopes at typical and 27 C are 3.582 uA/us up and 3.590 uA/us
down, with I_tun(32) = 1.0006 uA, I_HI = 9.898 uA, I_LO = 1.992 uA,
T_HI = 125 ns and T_LO = 193 ns. Every fitted value is printed by the
testbench under its own name.

The testbench runs one ngspice at a time. Each temperature takes a carrier
run of 16 to 32 s, a Schmitt run of 7 to 9 s, a DAC sweep of about 1 s and,
unless the code stays at 32, a second carrier run of 16 to 21 s. Icarus
takes well under a second. With the three corners side by side on three
cores (``signoff sim signoff/luntri.toml model``, before the trim over the
untrimmed range was added), typical took 188 s, slow_cold 108 s and
fast_hot 95 s.

Planted DAC swap
----------------

tests/faults/dac_bit_swap.patch swaps the drains of the 8-unit and 16-unit
sources of the bias DAC. Codes whose bits 3 and 4 are equal keep their
tuning current, so the carrier at code 32 does not change. The model is
fitted from the swapped DAC, so it still agrees with the transistors, and
only the trim search can show the swap. With the patch applied to a copy
of the project (``signoff sim signoff/luntri.toml model`` at the three
corners), the search ended on other codes at four of the seven corner and
temperature pairs, but every trimmed frequency stayed inside 196 to
204 kHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Code, clean
     - Code, swapped
     - Trimmed, swapped
   * - typical
     - 70 C
     - 40
     - 48
     - 200.73 kHz
   * - slow_cold
     - 0 C
     - 40
     - 48
     - 199.58 kHz
   * - slow_cold
     - 70 C
     - 48
     - 55
     - 197.60 kHz
   * - fast_hot
     - 0 C
     - 24
     - 25
     - 201.31 kHz

Often the search simply lands on a code with the same current (48 with the
swap is 40 without it). The swap misleads the search only when the five
lower bits of the needed code lie between 16 and 23, and the carriers at
the judged corners and temperatures need codes 24 to 48, so
trimmed_frequency cannot see it.

Trim over the untrimmed range
-----------------------------

At each corner's own temperature the testbench also trims model carriers at
every 10 kHz from 140 to 280 kHz. Each has the corner's fitted DAC table,
thresholds, delays and slope ratio, with both slopes scaled so that the
carrier runs at its untrimmed frequency at code 32. It prints the largest
error of the trimmed frequency in % of 200 kHz (range_error_pct, row
trim_range, at most 2%) and the number of those carriers that end with
fault (range_faults, row trim_range_faults, none allowed). The fault flags
of the searches at the corner and at 0 C and 70 C are summed in faults
(row trim_faults, none allowed).

With the clean DAC the range errors are 1.19% at typical, 0.75% at
slow_cold and 0.71% at fast_hot, with no fault (``signoff run`` at commit
00ccc33). With the swap applied to a copy at commit ef140fe they were 11.6
to 12.3% at every corner (``signoff sim signoff/luntri.toml model`` at the
three corners, model fitted on the extracted core), so fault_dac_bit_swap
is aimed at trim_range.
