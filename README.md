# PauBasebandTrim

PauBasebandTrim is a hard macro on SKY130 (sky130A) for the baseband of a low-IF radio receiver. It is a fully differential second-order Butterworth low-pass filter (Q = 0.707) built as an active-RC Tow-Thomas biquad, and production trim sets its -3 dB corner to 2.0 MHz with a 5-bit code on pins. Each of its two OTAs is a two-stage amplifier whose Miller capacitors return through the common-gate cascode of the first-stage load (Ahuja compensation), which removes the right-half-plane zero of plain Miller compensation.

```
 inp ─R1─┬──────────────┐            ┌─R2─┬──────────────┐
 (1 kΩ   │  C1 bank, Rq │            │    │  C2 bank     │
  source)│  ┌──┴──┐     │            │    │  ┌──┴──┐     │
         └──┤ A1  ├─────┴── o1 ───────┘    └──┤ A2  ├─────┴── out (2 pF)
            └──┬──┘  (lossy integrator)       └──┬──┘  (integrator)
               │   ◄──────────── R3, wires crossed ─────────────┘
   amp = OTA + CMFB + Cc        bias: iref ─► ib1, ib2        d[4:0] ─► 4 banks
```

## Results

RESULTS_TABLE

## Set-up

Two commands do everything on a fresh machine of this kind (the tools below must be on it):

```
make test      # tests of the trim procedure (creates build/venv with numpy and pytest)
make signoff   # signoff run signoff/filter.toml, every bench at every corner
```

`.ci/run` runs both, prints `signoff/pending` and compares the locked limits with `signoff lock`. One bench at one corner runs with `make sim BENCH=tone CORNER=ss`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| sky130A PDK under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 and the combined models |
| signoff | the sign-off of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`. |
| Python 3 with numpy, pytest | trim procedure and its tests, installed into `build/venv` from PyPI |
| make | targets |

## Ports

| Pin | Direction | Level | Note |
|---|---|---|---|
| inp, inn | in | 0.90 V ± 0.25 V | driven through 1 kΩ per leg, which is part of R1 |
| outp, outn | out | 0.90 V ± 0.25 V | 2 pF to ground on each |
| vcm | in | 0.90 V | common-mode target, drives gates only |
| iref | in | 10 µA into the pin | reference current, sunk by an NMOS diode |
| d4..d0 | in | CMOS | trim code, static, d4 is the MSB, more code is a lower corner |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Files

| Path | Contents |
|---|---|
| spice/amp.spice | two-stage OTA with its compensation, local bias and CMFB |
| spice/capbank.spice | one 5-bit capacitor bank, typed out by spice/capbank.py |
| spice/bias.spice | mirror tree from iref |
| spice/network.spice | the four banks and eight resistors of the biquad |
| spice/filter.spice | the macro |
| benches/ | ngspice testbenches, one for each figure of the limits |
| trim/ | the production trim procedure and its command bench |
| tests/ | tests of the trim procedure, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
