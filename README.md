# ardentbiquad

A tunable, fully differential gm-C bandpass/lowpass biquad on SKY130 for the low-IF channel filter of a
radio receiver: f0 = 1 MHz and Q = 10, each set by its own control voltage (V_C for f0, V_P for Q), from one
1.62..1.98 V supply over -20..85 C. It is the two-integrator loop with linearized OTAs and voltage-controlled
phase compensation of "A 1-MHz voltage-controlled continuous-time bandpass/lowpass filter using linearized
CMOS OTAs" (Nedungadi and Geiger, sections "Phase compensated OTA integrator" and "Filter realization"),
made fully differential and moved to a 1.8 V process. Each OTA's input pair has a tail current that follows
v_d^2 (a squarer), which cancels the square-law term, and each integrating capacitor has a series nfet in
triode (MP, gate V_P) whose zero gives the phase lead that cancels the OTA's lag and so sets Q.

```
  vc ──►[bias]──► I0 to every OTA, I0/4 to each cmfb, follower and vcm references
                  int1 = integ (ota gm1, cmfb1, 2×MP, 2×C)   int2 = integ (ota gm2, cmfb2, 2×MP, 2×C)
 inp/inn ──►[gm_i: ota]──►(BP)──────────►[gm2: ota]──────────►(LP)──►[sf]──► lpp/lpn
  1 kΩ each    +G          │ ▲  ▲            +G                  │
                           │ │  └─[gm3: ota_damp, −G/20]◄── BP   │
                           │ └────[gm1: ota, −G]◄── LP ◄──────────┘
                           └──►[sf]──► bpp/bpn        every arrow is a differential pair of wires
  each C (10 pF MIM):  out ──┤C├── m ──[MP nfet_01v8, gate vp]── vss,  with a 5 kΩ poly resistor across MP
```

Top cell `biquad vdd vss iref vc vp inp inn bpp bpn lpp lpn vcm` (spice/biquad.spice). The leaves `ota`,
`ota_damp`, `cmfb`, `bias` and `sf` are xschem schematics in cells/; `integ` (spice/integ.spice) is drawn
in Magic by layout/integ.tcl, and every whole-circuit bench runs its extracted netlist; `biquad` is SPICE.
The published operating point is in spice/params.spice.

| port | direction | range | meaning |
|---|---|---|---|
| vdd, vss | supply | 1.62..1.98 V | |
| iref | in | 10 uA | reference current sunk into the IP |
| vc | in | 0.4..1.4 V | f0 control; 1 MHz at 0.5..1.3 V over the corners |
| vp | in | 0..vdd | Q control; an open vp is pulled to 0 V (Q about 1.6) |
| inp, inn | in | vcm +-50 mV common mode | differential input |
| bpp, bpn | out | about 1 V common mode | bandpass output, into 1 pF |
| lpp, lpn | out | about 1 V common mode | lowpass output, into 1 pF |
| vcm | out | 0.45..0.55 V | common-mode reference for the stage that drives the input |

## Results

RESULTS

## The two commands

    make typical     # the main job at typical: the whole circuit from a supply ramp, ringing at 1 MHz, Q 10
    make test        # the tests: measurement tests (pytest), then the sign-off of both configurations

Both build the leaves' netlists from the xschem schematics and the integrator's layout first (`make
netlists layout`, into build/). `.ci/run` installs what the project uses and calls `make test`.

## Tools

The project needs ngspice 45, xschem and Magic with the kit's setup files, the SKY130 kit under
`$PDK_ROOT`, Python 3 with NumPy (pytest for the tests), and `signoff`, this machine's sign-off command. It
runs the benches at every corner and mismatch sample, checks the drawn integrator (DRC, LVS, extraction)
and holds each figure to the locked limits (signoff/biquad.limits.toml and signoff/integ.limits.toml). The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), which is not a sign-off.

## Tree

| folder | holds |
|---|---|
| cells/ | the xschem leaves, each device's size with its reason beside it |
| spice/ | integ.spice, biquad.spice and params.spice (the published V_C and V_P) |
| layout/ | integ.tcl, the Magic script that draws the integrator |
| benches/ | one plain ngspice deck per bench; lib/ the fixture and control snippets; blocks/ the leaves' own benches |
| tools/ | post scripts and measurements (ring-down, THD, IM3, noise, offset), the results table and the layout picture |
| tests/ | tests of the measurements, with cases in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits, the crossings and the pending list |
| doc/ | design notes, the design review table and the layout picture |
