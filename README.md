# jabtrim

jabtrim is a bandgap reference hard macro for IHP SG13G2. It gives about
1.25 V at `vref` from a 3.0 to 3.6 V supply, is trimmed once at 27 C through
a 5-bit ladder, and holds 40 ppm/C from -40 to 85 C. A serial test register
on the 1.2 V supply `vddd` puts VREF, VBE, A1's output or either end of R1 on
the analog test pin `atest` for production trim.

The core is an offset-compensated bandgap with two loops. A1 holds two
delta-VBE of stacked npn13G2 pairs (1:8) across R1, and A2 adds one VBE
through the follower M1, so that

    VREF = (1 + R4/R5) VBE + 4 K delta-VBE,   K = R4/R3

and each op-amp's offset reaches VREF with a gain close to K+1. R5 scales the
VBE term so that the kit's npn13G2 gives zero slope near 1.25 V.

```
  vdd ─┬──────────┬──────────┬──────────┬──────────── PB (A1 out), PC cascode
      MA 2I      MB I       MN I       MR 7I
       │          │          │          │
  a2 ──┤ Q1      b3 ─ R1 ─ b2          vref ── trim ladder ── R4 ── x ── R3 ── y
       │ Q2       Q3, Q4 (8u)   M1 follower (gate = A2 out)       │          │
  a1 ──┘          Q5 ─ R2 ──────────────────────────────────────  R5   MY 2I ┘
                                                                  │
  A1: b3 against a2, drives PB           A2: a1 against x, drives M1's gate
  test_mux: vref, a1, PB, b3, b2 ── atest      test register ── level shifters
```

## Results

Figures of `signoff run signoff/jabtrim.toml`, all on the schematic (no
block is drawn yet), worst over the corners tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C). Rows not met are listed
in `signoff/pending`.

RESULTS_TABLE

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | register and shifter inputs; may arrive after `vdd` |
| vref | output | analog | reference; load at most 10 pF and 2 uA |
| atest | output | analog | test pin, read into 10 Mohm and 50 pF |
| trim[4:0] | input | vddd | static trim code, 10000 with `vddd` absent |
| tck, tdi, tld, trst_n | input | vddd | test register |
| tdo | output | vddd | test register |

## Test port

The tester shifts a 3-bit code into the register at rising `tck` while
`tld` is low, most significant bit first, and the code takes effect at a
rising `tck` with `tld` high. `trst_n` low opens every gate.

| code | atest | settling |
|---|---|---|
| 000, 110, 111 | open | |
| 001 | VREF | 20 us |
| 010 | VBE (a1) | 400 us |
| 011 | A1 output (PB) | 400 us |
| 100 | R1 top (b3) | 400 us |
| 101 | R1 bottom (b2) | 400 us |

Every gate opens within 20 ns and closes slowly, so two nodes are never
joined. The a1, PB, b3 and b2 paths follow their node from a precharged pin,
so a node never gives or takes more than about 1 uA and VREF holds while they
are read.

## Trim procedure

At 27 C and the middle trim code 16, read `atest` with code 001 (VREF) and
with code 010 (VBE), then set

    V*   = 1.2529 V - 0.994 (VBE - 0.70771 V)
    code = 16 + round((V* - VREF) / 4.01 mV)

clamped to 0 to 31, and drive the code on `trim[4:0]`. The trimmed R4 also
scales the VBE term, so the zero-TC voltage V* of each part follows its VBE.
The constants come from `python3 -m jabtrim.trim_bench --characterise`, run
at tt on the trim bench's netlist and again with the bipolar models at their
two corners, and VBE 0.70771 V is the tt reading through the test pin. The
procedure is in `python/jabtrim/trim.py`.

## Using it

You need the project's sign-off command `signoff`, with ngspice 45, xschem,
Icarus Verilog and Python 3 with pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN failed only on the rows listed in `signoff/pending`.

Netlist the leaves and run the whole macro at the typical corner, printing
its figures:

    make macro

Run the tests (netlists from source, pytest, then `signoff run` on every
configuration in `signoff/`):

    make test

| path | contents |
|---|---|
| `xschem/` | leaf cells; `gen_arrays.py` and `trim_ladder.py` type out the regular arrays and the ladder |
| `spice/` | `bandgap_core` and `jabtrim`, hand-written above the leaves |
| `rtl/` | test register and its co-simulation wrapper |
| `benches/` | sign-off benches; `benches/blocks/` holds each leaf's own bench (`make block-NAME`) |
| `python/jabtrim/` | trim procedure and the trim bench |
| `doc/` | design review and design notes |
