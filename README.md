<!-- ----------------------------------------------------------------------------
README.md
modquad, 5.3 GHz quadrature LC VCO on IHP SG13G2
----------------------------------------------------------------------------- -->

# modquad

modquad is a 5.3 GHz quadrature LC VCO on IHP SG13G2. It supplies the I and Q
local oscillator of the zero-IF transceiver of a transmitted-reference
pulse-cluster UWB radio. The radio has no polyphase filter and no divider, so
its image rejection rests on the untrimmed I/Q phase error of this block.

Two NMOS cross-coupled cores are joined by top-series coupling. In each
half-circuit a coupling transistor (MC) sits above the switching transistor
(MS), with its gate driven from the other core, so the coupling can be made
strong without the phase-noise cost of parallel coupling. Each tank has a
3-bit cap_cmim bank and a MOS varactor, and each tank node drives a source
follower into one input of a mixer LO port.

## 1 Block diagram

```
   VDD ─┬── L_I centre tap                    L_Q centre tap ──┬─ VDD
        IP ─────┬───── IN                     QP ─────┬───── QN
        │  cap_bank, varactor                 cap_bank, varactor  │
        │  core I: MC(IP)←QN  MC(IN)←QP       core Q: MC(QP)←IP  MC(QN)←IN
        │  MS gates AC-coupled, at VBSW       MS gates AC-coupled, at VBSW
        │  tail I ← VTAIL                     tail Q ← VTAIL      │
        └─ follower IP, IN → LO port I        LO port Q ← follower QP, QN ─┘
   bias: IREF (100 uA), EN → VTAIL, VBSW (replica), VFOL (follower sinks)
```

The blocks are listed in the table below. Leaf cells are xschem schematics
and the levels above them are hand-written SPICE.

| Block | File | Contents |
|---|---|---|
| core | xschem/core.sch | MS and MC pairs, tail, MS gate coupling capacitors and bias resistors |
| cap_bank | xschem/cap_bank.sch | fixed pair and 3 binary differential bits with bias inverters |
| varactor | xschem/varactor.sch | two NMOS varactors, source and drain on VTUNE |
| bias | xschem/bias.sch | IREF diode, mirrors, enable switches, VBSW replica |
| follower | xschem/follower.sch | NMOS source follower and its mirror sink |
| qvco_core | spice/qvco_core.spice | both cores, banks and varactors (the block to be drawn) |
| qvco | spice/qvco.spice | top level with bias and four followers |
| inductor_ct | spice/inductor_ct.spice | centre-tapped tank coil, Q = 12, outside the IP |
| lo_port | spice/lo_port.spice | one mixer LO port, the load of a follower pair, outside the IP |

## 2 Ports

The top level qvco has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -20 to 85 C |
| EN | input | high runs the VCO, low pulls the tail and follower gate lines to VSS and parks IREF |
| IREF | input | 100 uA reference current sunk by the IP |
| B2, B1, B0 | input | bank code, high switches a capacitor in, code 0 is the highest frequency |
| VTUNE | input | varactor control, 0 V (most capacitance) to VDD (least) |
| LOIP, LOIN, LOQP, LOQN | output | follower outputs, each pair into one LO port |
| IP, IN, QP, QN | inout | tank nodes, to the off-core coils whose centre taps go to VDD |

## 3 Results

RESULTS_PLACEHOLDER

## 4 Running it

The machine needs ngspice, xschem, the IHP SG13G2 kit under PDK_ROOT
(default /opt/pdk), Python 3 with numpy, scipy and pytest, GNU make, and the
sign-off command `signoff`, which judges every row of the specification.

Set up, then run the main bench at the typical corner:

```
python3 -m pip install numpy scipy pytest matplotlib && make sim BENCH=main CORNER=tt
```

Run the tests and the whole sign-off (this is the test command that CI runs):

```
make ci
```

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at the end.
