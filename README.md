# jabtrim

jabtrim is a bandgap reference hard macro for IHP SG13G2. It gives about
1.25 V at `vref` from a 3.0 to 3.6 V supply, is trimmed once at 27 C through
a 5-bit ladder, and holds 40 ppm/C from -40 to 85 C. A serial test register
on the 1.2 V supply `vddd` puts VREF, VBE, A1's output or either end of R1 on
the analog test pin `atest` for production trim. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, test port,
trim procedure, electrical characteristics, the error model and the main
curves.

The core is an offset-compensated bandgap with two loops. A1 holds two
delta-VBE of stacked npn13G2 pairs (1:8) across R1, and A2 adds one VBE
through the follower M1, so that

    VREF = (1 + R4/R5) VBE + 4 K delta-VBE,   K = R4/R3

and each op-amp's offset reaches VREF with a gain close to K+1. R5 scales the
VBE term so that the kit's npn13G2 gives zero slope near 1.25 V.

```
 vdd ──┬────────┬────────┬────────┬──────────────  PB from A1, PC cascode bias
      MA 2I    MB I     MN I     MR 7I
       │        │        │        │
      a2       b3       NB ─ MY  vref ─── test mux ── atest
      Q1 4u    R1        (2I     │  M1 follower, gate from A2
      a1       b2 ─ Q5 4u at y)  │
      Q2 6u    Q3 32u │          trim ladder (5 bits, PMOS switches)
       │       b1     R2         │
      vss      Q4 48u │          R4
               vss    y ── R3 ── x ── R5 ── vss

 A1: b3 against a2, drives PB        A2: a1 against x, drives M1's gate
 test register (vddd) ── level shifters ── trim ladder, test mux
```

## Results

Figures of `signoff run signoff/jabtrim.toml`, worst over the corners tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C),
from the clean-clone run of `.ci/run` on 26 December 2026 at commit b545661
(`git clone`, then `CI=true HOME=$(mktemp -d) bash .ci/run`), which ended
in SIGNOFF OPEN, with pb_release_hold, which is pending, the only row
missed. An earlier clean-clone run at 7fa7fc1 had failed in the
`idle` and `dips` benches, because the level shifters' detector had just
been drawn in 10 um segments; the segments were taken out again (design
review LR5) and the `dips` bench was made to start from its operating point.

The bipolar array, the resistor array and A1 are simulated from their
extracted layouts (capacitance only) in every core and macro bench; the trim
ladder, A2, the bias mirror, the start-up cell, the test mux and the level
shifters from their schematics. Rows not met are listed in
`signoff/pending`. The datasheet gives the same figures as minimum, typical
and maximum.

| row | figure | limit | result, worst corner | view | status |
|---|---|---|---|---|---|
| function_typ | VREF of the whole macro, middle code, tt | 1.19375 to 1.30625 V | 1.2271 V | extracted core | met |
| function | the same at every corner | 1.19375 to 1.30625 V | 1.2212 (fast_hot) to 1.2309 V (slow_cold) | extracted core | met |
| tc | trimmed TC, box method, -40 to 85 C | at most 40 ppm/C | 7.64 ppm/C (fast_hot) | extracted core | met |
| tc_mismatch | the same, 30 mismatch samples at tt | at most 40 ppm/C | 21.57 ppm/C (sample 29) | extracted core | met |
| weighting | voltage across R3 over delta-VBE | 3.9 to 4.1 | 3.976 (fast_hot) | extracted core | met |
| offset_a1 | VREF per volt at A1's input over K+1 | at most 1 | 0.822 (tt) | extracted core | met |
| offset_a2 | VREF per volt at A2's input over K+1 | at most 1 | 0.994 (slow_cold) | extracted core | met |
| vref_sigma | sigma of VREF before trim | at most 1.5 % | 0.622 % over 30 samples; 0.697 % over 300 (`make mismatch`) | extracted core | met |
| trim_range | reach of the trim at 27 C | at least 4.5 % | 4.65 % (slow_cold) | extracted core | met |
| pm_a1 | phase margin of loop 1, double injection | at least 55 deg | 82.3 deg (fast_hot) | extracted core | met |
| gm_a1, step_a1 | gain margin and step overshoot of loop 1 | at least 10 dB, at most 15 % | 17.6 dB, 10.2 % (fast_hot) | extracted core | met |
| pm_a1_pin, gm_a1_pin | loop 1 with PB on the test pin (code 011) | at least 55 deg, 10 dB | 58.7 deg (fast_hot), 29.0 dB (fast_hot) | extracted core | met |
| pm_a1_b3, gm_a1_b3 | loop 1 with R1's top on the test pin (code 100) | at least 55 deg, 10 dB | 66.8 deg (fast_hot), 19.4 dB (slow_cold) | extracted core | met |
| pm_a1_b2, gm_a1_b2 | loop 1 with R1's bottom on the test pin (code 101) | at least 55 deg, 10 dB | 81.6 deg (fast_hot), 17.7 dB (tt) | extracted core | met |
| pm_a2 | phase margin of loop 2, up to 60 pF on vref | at least 55 deg | 69.2 deg (fast_hot) | extracted core | met |
| gm_a2, step_a2 | gain margin and step overshoot of loop 2 | at least 10 dB, at most 15 % | 25.1 dB (tt), 2.3 % (fast_hot) | extracted core | met |
| idd | current from both supplies, tt | at most 120 uA | 91.1 uA | extracted core | met |
| startup | settling after a 1 ms ramp | at most 500 us | 0 us (settled before the ramp ends) | extracted core | met |
| vce_dc, vce_startup | largest VCE of any npn13G2 | at most 1.5 V | 0.845 V, 1.003 V (slow_cold) | extracted core | met |
| sat_margin | smallest vds - vdsat of every MOS that must be saturated | at least 100 mV | 121.1 mV (slow_cold, A1's MB2) | extracted core | met |
| psrr | supply rejection at 10 kHz | at least 50 dB | 71.5 dB (slow_cold) | extracted core | met |
| testpin | test pin against VREF, 20 us after the load | at most 1 mV | 0.082 mV (slow_cold) | extracted core | met |
| ripple | VREF with a 100 mV peak to peak, 20 MHz square wave with 1 ns edges through 10 ohm on vdd | at most 5 mV | 4.34 mV (fast_hot) | extracted core | met |
| codes_vref_hold | VREF move in the first 25 us after each of the other codes loads (with code 100 or 101 held until the pin settles, VREF moves by more than 1 mV, which fails) | at most 1 mV | 0.336 mV (fast_hot) | extracted core | met |
| dip_recovery, dip_recovery_3v6 | VREF after supply dips, and at slow_cold with 3.6 V | at most 1 mV | 0.001 mV at every corner and at 3.6 V | extracted core | met |
| low_state_recovery | VREF back in the window after the core is held off through power-up and let go | at most 500 us | 90.2 us (slow_cold) | extracted core | met |
| vddd_loss, vddd_present_hold | shifter outputs against their power-up state 100 us after `vddd` falls, and against the loaded state with `vddd` down to 1.08 V | at most 300 mV | 0.0002 mV, 0.0001 mV (fast_hot) | schematic shifters | met |
| vddd_return_gates | mux gates closed at once while `vddd` returns with `trst_n` low | at most 1 | 0 | schematic shifters | met |
| vddd_detect_margin | 1.08 V less the `vddd` level at which the shifters' loss detector switches | at least 100 mV | 302 mV (slow_cold) | schematic shifters | met |
| pb_release_hold | VREF move when PB is deselected from the test pin after 80 us and 500 us | at most 1 mV | 2.43 mV (fast_hot), three attempts recorded | extracted core | missed, pending |
| model | largest difference between the model's VREF and the core's, -40 to 85 C at the trimmed code and at the 27 C reading | at most 2 mV | 0.025 mV (fast_hot) | model against extracted core | met |
| trim_yield | share of 500 model parts, trimmed by the production procedure, at most 40 ppm/C | at least 99 % | 100 % at every corner (99.6 % at most 25 ppm/C) | model | met |
| testreg_bench, testreg_reset | failed checks of the register's bench, unknown outputs after reset | 0, 0 | 0, 0 (10833 checks) | RTL in Icarus | met |
| flow_violations | routing, DRC and antenna violations of the routed register | 0 | 0 | routed register | met |
| flow_slack_slow, flow_slack_fast | worst setup or hold slack at 10 MHz with a 5 % derate | at least 0 ns | 0.332 ns (slow), 0.105 ns (fast, hold on the static trim pins) | routed register | met |

The stretch rows are met as well: 7.64 ppm/C against 25 ppm/C, and 71.5 dB
against 65 dB. The four planted faults are caught: no_startup_kick and
trim_bus_reversed (circuits, the second moving the model's figure),
swapped_decode (logic) in `signoff/jabtrim.toml`, and dummy_on_signal
(layout) in `signoff/resistor_array.toml`. The loaded rows are run by the
same command; their figures are in its log and in
`build/signoff/jabtrim/spec/table.md`. The project's own rows (the loop
margins and overshoots, codes_vref_hold, dip_recovery, dip_recovery_3v6,
low_state_recovery, pb_release_hold, sat_margin, tc_mismatch, the four
`vddd` rows and the loaded rows) are defined in `signoff/jabtrim.toml`. For
sat_margin the op bench prints one line per saturated device
(`sat_margin xbias.my: vds ..., vdsat ..., margin ...`) and the device that
sets the figure, and `benches/sat_probe.py` names each device or cell that
is left out with its reason. The flow's violation count leaves out the
kit's global density rules, which hold for the chip after its fill and not
for a block inside the macro (`benches/flow/run.sh`). The drawn blocks have
configurations of their own (`signoff/bipolar_array.toml`,
`signoff/resistor_array.toml`, `signoff/opamp_a1.toml`): zero DRC errors, a
layout match and one row each, and all three were SIGNOFF PASS in the same
run, resistor_array with its planted layout fault caught.
The 300-sample record of `make mismatch` is in `doc/mismatch.rst`, the
second-seed record of the tc_mismatch set in `doc/tc_mismatch_seed2.rst`, and
the crossings of the ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and
passives against transistors) in `doc/crossings.rst`.

That clean-clone run took 21.9 minutes on 8 cores, within the 30 minutes
that the specification aims at; the run at 7fa7fc1 had taken 52.7.
Loop 1 now solves each operating point in seconds (a pivot floor below
signoff's 1e15 ohm ties of the floating extracted nets), codes lets its
step grow between the register's frames, and dips starts from its checked
operating point. `.ci/run` prints every bench's run time at its end. The longest run, loop 2
at slow_cold, took 331 s, and every bench stayed within a third of its
time-out.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | register and shifter inputs; may arrive after `vdd` and go away while `vdd` stays up |
| vref | output | analog | reference; load at most 10 pF and 2 uA |
| atest | output | analog | test pin, read into 10 Mohm and 50 pF |
| trim[4:0] | input | vddd | static trim code, 10000 with `vddd` absent |
| tck, tdi, tld, trst_n | input | vddd | test register |
| tdo | output | vddd | test register |

## Test port

The test register holds a 9-bit frame. The tester shifts it in at rising
`tck` (up to 10 MHz) while `tld` is low, and the frame takes effect at a
rising `tck` with `tld` high. `tdo` is the last bit of the shift stage.
`trst_n` low clears both stages at once, which opens every gate and releases
the override.

| shift order | frame bits | field | function |
|---|---|---|---|
| 1 to 3 | [8:6] | mux code | test mux code, most significant bit first |
| 4 | [5] | `trim_en` | 1: the override code drives the trim ladder; 0: the static `trim[4:0]` pins do |
| 5 to 9 | [4:0] | override code | trim code while `trim_en` is 1, most significant bit first |

While `trim_en` is 0 the static pins pass through the register without
`tck`. A load keeps the mux code and `trim_en` in the shift stage and puts
the trim code in force there (the override code, or the static pins), so
the next frame that you shift in reads back every field on `tdo`, first bit
first. For example, `001010000` puts VREF on the pin with the static pins in
force, and `001110000` does the same through the override at the middle code.

| mux code | atest | settling | reading error into 10 Mohm, tt |
|---|---|---|---|
| 000, 110, 111 | open | | |
| 001 | VREF | 20 us | 0.05 mV |
| 010 | VBE (a1) | 400 us | 0.06 mV low |
| 011 | A1 output (PB) | 400 us | 0.8 mV low |
| 100 | R1 top (b3) | 400 us | 2.93 % low (39 mV) |
| 101 | R1 bottom (b2) | 400 us | 2.93 % low (36 mV) |

Each path is a complementary transmission gate. Every gate opens within
60 ns (17 to 56 ns over the corners and crossings of the block bench) and
closes slowly, so two nodes are never joined. For VREF, VBE, b3 and b2 the pin
is first pulled to `vss`, and for PB it is held at `vdd`; both devices of the
gate then follow their node from there, so a1, PB, b3 and b2 never give or
take more than about 1 uA. The tester's load on b3 or b2 still changes R1's
current, and VREF moves with it until the code is cleared, so read R1's ends
after VREF and VBE. A VREF select charges the pin at about 7 uA and moves
`vref` by up to 20 mV for about 15 us.

R1's ends reach their gates through 300 kohm of rhigh (RS3 and RS4), which
keeps the tester's 50 pF off `b3` and `b2` at loop 1's crossover. The pin
then reads them low by the divider of that resistor and the tester's
10 Mohm, 2.93 % at tt. Divide a reading by 0.971 to correct it. rhigh spreads
by 25 % either way over process, so at 27 C the error lies between 2.2 and
3.6 %, and it is the same for both ends. R1's voltage, the difference of the
two readings, is then about 3.2 mV low out of 110 mV, within 0.8 mV. rhigh
also falls by 0.23 %/K, so a part read at -40 C or 85 C reads 4.2 % or 1.9 %
low (slow_cold and fast_hot). The tester's 0.13 uA also moves R1's voltage
itself by about 1 mV while it is read (0.1116 V against 0.1106 V at tt).

The settling times and the reading errors at tt come from the `test_mux`
block bench (`make block-test_mux`, `read_b3_pct`, `settle_b3_us`), the
reading errors at the other corners from the `loop1` bench (`pin_read_mv`,
with codes 100 and 101), the VREF error from the testpin row, and the dip of
`vref` from the `macro` bench. R1's top settles to within 1 mV in 328 us and
its bottom in 314 us.

When `vddd` falls below 0.65 to 0.78 V (over the corners) while `vdd` stays
up, every level shifter returns within 5 us to its power-up state, so the
gates open and the trim goes to 10000. Hold `trst_n` low until `vddd` is
back. The shifters follow the register again once `vddd` is above about
0.9 V, and a register that comes up without its reset can set two enables.
The figures come from the `vddd_loss` bench.

## Trim procedure

At 27 C and the middle trim code 16, read `atest` with code 001 (VREF) and
with code 010 (VBE), then set

    V*   = 1.2279 V - 0.814 (VBE - 0.66022 V)
    code = 16 + round((V* - VREF) / 3.88 mV)

clamped to 0 to 31, and drive the code on `trim[4:0]`. The trimmed R4 also
scales the VBE term, so the zero-TC voltage V* of each part follows its VBE.
The constants come from `python3 -m jabtrim.trim_bench --characterise`, run
at tt on the trim bench's netlist and again with the bipolar models at their
two corners, and VBE 0.66022 V is the tt reading through the test pin. The
procedure is in `python/jabtrim/trim.py`.

Hold the part at 27 C within 0.5 K while you read it. VBE falls by about
1.2 mV/K, so a part 1 K off moves V* by about 1 mV and leaves about 0.3 mV
more in the trimmed box from -40 to 85 C.

## Using it

You need the project's sign-off command `signoff`, with ngspice 45, xschem,
Icarus Verilog, Magic, KLayout's Python module and Python 3 with pytest,
numpy and scipy, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN failed only on the rows listed in `signoff/pending`.

Netlist the leaves and run the whole macro at the typical corner, printing
its figures:

    make macro

Run the tests (netlists from source, the drawn blocks from their Magic
scripts with the project's own layout rule check, pytest, then `signoff run`
on every configuration in `signoff/`):

    make test

`.ci/run` runs `make test` and then prints the run time of every bench run,
per bench and corner, from the run folders under `build/signoff/`
(`python3 benches/run_times.py build/signoff/*/`).

| path | contents |
|---|---|
| `xschem/` | leaf cells; `gen_arrays.py` and `trim_ladder.py` type out the regular arrays and the ladder |
| `spice/` | `bandgap_core` and `jabtrim`, hand-written above the leaves |
| `rtl/` | test register and its co-simulation wrapper |
| `benches/` | sign-off benches; `benches/blocks/` holds each leaf's own bench (`make block-NAME`), `benches/checks/` the check of the loop measurement (`make loop-method`) |
| `layout/` | Magic scripts of the drawn blocks (`make layout`), the project's layout rule check (`make rules`) and the plot script of `doc/images/` |
| `python/jabtrim/` | trim procedure, the trim bench, the error model (`model.py`) and its bench (`model_bench.py`) |
| `doc/` | design review, design notes, the error model's equations, and the mismatch, second-seed and crossing records (`make mismatch`, `make tc-mismatch-seed2`, `make crossings`, outside CI) |
