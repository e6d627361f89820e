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
3-bit cap_cmim bank and an AC-coupled MOS varactor, and each tank node drives
a source follower into one input of a mixer LO port. The cores, banks and
varactors form the drawn core, qvco_core, which is laid out in Magic and
simulated from its extracted netlist, as are the midrail, the bank bias
and the follower. A thick-oxide footer under each core's tail cuts the
cores' leakage in sleep. A model (modquad/model.py) predicts
frequency against code and Vtune, the quadrature error under mismatch and
the phase noise, as an estimate, from simulations of the same blocks at the
same corner. A power-down input PD sleeps the whole IP between bursts, and
the IP wakes by itself within a few microseconds of PD low. The datasheet
is doc/datasheet.rst.

## 1 Block diagram

```
   VDD ─┬── L_I centre tap                    L_Q centre tap ──┬─ VDD
        IP ─────┬───── IN                     QP ─────┬───── QN
        │  cap_bank, varactor                 cap_bank, varactor  │
        │  core I: MC(IP)←QN  MC(IN)←QP       core Q: MC(QP)←IP  MC(QN)←IN
        │  MS gates AC-coupled, at VBSW       MS gates AC-coupled, at VBSW
        │  tail I ← VTAIL, footer ← AWAKE     tail Q ← VTAIL, footer ← AWAKE
        └─ follower IP, IN → LO port I        LO port Q ← follower QP, QN ─┘
   bias: IREF (100 uA) → reference loop → filtered VTAIL; replica → filtered, buffered VBSW,
         switched by EN; PD → sleep, wake timer and fast paths, AWAKE → footers, follower feet
   midrail: VVG (varactor gates, keeper in sleep), VPLATE → bank_bias → P2..P0 (off-plate bias)
```

The blocks are listed in the table below. Leaf cells are xschem schematics
and the levels above them are hand-written SPICE.

| Block | File | Contents |
|---|---|---|
| core | xschem/core.sch | MS and MC pairs (four instances each), tail, thick-oxide sleep footer, MS gate coupling capacitors and bias resistors |
| cap_bank | xschem/cap_bank.sch | one unit from each node to ground and 3 binary differential bits of unit caps, with plate bias resistors |
| varactor | xschem/varactor.sch | two NMOS varactors AC-coupled to the tank, gates biased from VVG through 1 MOhm rhigh, source and drain on VTUNE |
| bias | xschem/bias.sch | reference loop and filtered tail gate line, footer copies, VBSW replica, filter and buffer, enable and sleep switches, wake timer and fast paths, AWAKE driver, follower sink line |
| midrail | xschem/midrail.sch, layout/midrail.tcl | divider for VVG and VPLATE with its sleep switch, VVG switch and keeper, drawn with an interleaved divider |
| bank_bias | xschem/bank_bias.sch, layout/bank_bias.tcl | plate bias inverters of both banks, high level VPLATE, drawn |
| follower | xschem/follower.sch, layout/follower.tcl | NMOS source follower, its mirror sink and a sleep foot, drawn once for all four |
| qvco_core | spice/qvco_core.spice, layout/qvco_core.tcl | both cores with their footers, banks and varactors, drawn in Magic |
| qvco | spice/qvco.spice | top level with bias, midrail, bank bias and four followers |
| inductor_ct | spice/inductor_ct.spice | centre-tapped tank coil, Q = 12, outside the IP |
| lo_port | spice/lo_port.spice | one mixer LO port, the load of a follower pair, outside the IP |
| model | modquad/model.py, benches/model/ | the model bench: tank .ac, forced quadrature runs, free-running transients, .noise of the core and the bias lines |

## 2 Results

The figures below are the worst value at each corner of the `signoff run
signoff/modquad.toml` of one .ci/run on a clean clone at commit 307428d
(2026-12-24, 8 cores, empty HOME, Debian's python3 first on the PATH). The
table was written by scripts/results_table.py from that run's
build/signoff/modquad/spec/values.csv. The corners are tt (1.20 V, 27 C),
ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C), with
the kit's wcs passives at ss and bcs at ff. Rows below model_freq_agreement
are the project's own.

A row marked "extracted blocks" simulates the drawn core, midrail, bank
bias and followers from their extracted netlists (Magic, capacitance
only, fingers merged per schematic device and floating metal folded into
its neighbours by modquad.fingers), with the bias block and the LO ports
on their schematics. values.csv labels these rows schematic, because
sign-off labels a run by the least drawn of its cells. Rows marked
"schematic" come from block benches on the core and bias schematics with
the drawn follower, and rows marked "model" from the model bench, which
simulates the same netlists. The phase noise is the model's estimate from
.noise densities.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| function_freq_tt | ≥ 5.1, ≤ 5.51 | GHz | 5.312 |  |  |  | extracted blocks |
| function_quadrature | ≥ 85, ≤ 95 | deg | 89.96 | 89.99 | 89.96 | 89.95 | extracted blocks |
| startup_time | ≤ 30 | ns | 4.956 | 6.201 | 6.859 | 4.498 | extracted blocks |
| startup_sequence | ≥ 45, ≤ 135 | deg | 89.96 | 89.99 | 89.96 | 89.95 | extracted blocks |
| phase_error_mean | ≥ -1, ≤ 1 | deg | 0.04915 |  |  |  | extracted blocks |
| phase_error_sigma | ≤ 1 | deg | 0.3822 |  |  |  | extracted blocks |
| phase_error_sigma_stretch (stretch) | ≤ 0.5 | deg | 0.3822 |  |  |  | extracted blocks |
| phase_sequence_mismatch | ≥ 45, ≤ 135 | deg | 90.82 |  |  |  | extracted blocks |
| amplitude_imbalance_sigma | ≤ 0.3 | dB | 0.0303 |  |  |  | extracted blocks |
| tuning_full_cap | ≤ 5.1 | GHz | 4.885 | 4.864 | 4.764 | 4.885 | extracted blocks |
| tuning_min_cap | ≥ 5.51 | GHz | 5.831 | 5.853 | 5.811 | 5.809 | extracted blocks |
| tuning_overlap | ≥ 0 | MHz | 123.1 | 79.62 | 98.34 | 173.7 | extracted blocks |
| lo_drive_i | ≥ 0.4 | V | 0.9467 | 0.8975 | 0.725 | 0.8654 | extracted blocks |
| lo_drive_q | ≥ 0.4 | V | 0.9489 | 0.8993 | 0.7262 | 0.8672 | extracted blocks |
| supply_current | ≤ 18 | mA | 15.49 |  |  |  | extracted blocks |
| phase_noise | ≤ -102 | dBc/Hz | -113.3 | -113.8 | -111.6 | -111.4 | model |
| phase_noise_stretch (stretch) | ≤ -110 | dBc/Hz | -113.3 | -113.8 | -111.6 | -111.4 | model |
| model_freq_agreement | ≥ -2, ≤ 2 | % | 0.01052 | 0.004688 | 0.01644 | 0.01034 | model |
| startup_seed | ≤ 1 | mV | 0.8443 | 0.8132 | 0.8127 | 0.8665 | extracted blocks |
| startup_sequence_adverse | ≥ 45, ≤ 135 | deg | 89.96 | 89.99 | 89.96 | 89.95 | extracted blocks |
| tuning_sequence_low | ≥ 45 | deg | 89.92 | 89.94 | 89.93 | 89.93 | extracted blocks |
| tuning_sequence_high | ≤ 135 | deg | 89.98 | 89.99 | 89.95 | 89.95 | extracted blocks |
| lo_sequence | ≥ 45, ≤ 135 | deg | 89.95 | 89.95 | 89.95 | 89.96 | extracted blocks |
| stress_oxide | ≤ 0 | lines | 0 | 0 | 0 | 0 | extracted blocks |
| stress_core_peak | ≤ 1.58 | V | 1.472 | 1.494 | 1.283 | 1.293 | extracted blocks |
| stress_oxide_stop | ≤ 0 | lines | 0 | 0 | 0 | 0 | extracted blocks |
| stress_core_peak_stop | ≤ 1.58 | V | 1.482 | 1.498 | 1.288 | 1.32 | extracted blocks |
| bias_tail_margin | ≥ 0.05 | V | 0.1779 | 0.1262 | 0.1165 | 0.24 | schematic |
| vbsw_buffer_margin | ≥ 60 | deg | 72.77 | 78.75 | 101.3 | 68.51 | schematic |
| vtail_loop_margin | ≥ 60 | deg | 81.43 | 84.01 | 82.25 | 77.57 | schematic |
| phase_noise_code0 | ≤ -102 | dBc/Hz | -112 | -112.7 | -110.8 | -110.2 | model |
| pn_tail | ≤ -112 | dBc/Hz | -114.7 | -115.1 | -113.1 | -112.9 | model |
| pn_tail_code0 | ≤ -112 | dBc/Hz | -113.4 | -113.8 | -112.6 | -112 | model |
| model_phase_sensitivity | ≥ 0.8, ≤ 1.25 |  | 1.029 |  |  |  | model |
| sleep_current | ≤ 1 | uA | 0.02397 | 0.009915 | 0.03614 | 0.5782 | extracted blocks |
| ready_current | ≤ 0.7 | mA | 0.5824 | 0.5678 | 0.5296 | 0.601 | extracted blocks |
| wake_time | ≤ 10 | us | 1.475 | 2.157 | 2.222 | 4.007 | extracted blocks |
| pd_stop_time | ≤ 50 | ns | 4.976 | 5.041 | 4.997 | 4.751 | extracted blocks |
| pd_stop_time_negative_seed | ≤ 50 | ns | 4.975 |  |  |  | extracted blocks |
| pd_stop_current | ≤ 1 | uA | 0.01412 | 0.00223 | 0.02382 | 0.5781 | extracted blocks |
| pd_restart_sequence | ≥ 45, ≤ 135 | deg | 89.97 | 89.99 | 89.96 | 89.95 | extracted blocks |
| pd_restart_sequence_negative_seed | ≥ 45, ≤ 135 | deg | 89.97 |  |  |  | extracted blocks |
| wake_startup_time | ≤ 30 | ns | 4.921 | 6.254 | 6.853 | 4.328 | extracted blocks |
| wake_startup_time_negative_seed | ≤ 30 | ns | 4.956 |  |  |  | extracted blocks |
| wake_startup_sequence | ≥ 45, ≤ 135 | deg | 89.96 | 90 | 89.96 | 89.95 | extracted blocks |
| wake_startup_sequence_negative_seed | ≥ 45, ≤ 135 | deg | 89.96 |  |  |  | extracted blocks |

The mismatch rows are 30 fixed-seed samples at tt, and the phase error is
taken at the LO outputs. Every row is met at every corner but one:
pn_tail_code0 reads -111.95 dBc/Hz at ff_hot against -112, after every
bias-line term rose by about 0.5 dB with the lower tail current and the
extracted periphery (doc/notes.rst, note 43). It stands in signoff/pending
with a find on the drawn bank bias, so the configuration ends SIGNOFF
OPEN. A thick-oxide footer under each core's tail (7,200/0.45 um, gate on
AWAKE) now holds the sleep current under 0.6 uA at every corner, against
3.8 uA at ff_hot before (notes 36 and 37). The tail current is 4% lower
than before, so that the MC devices keep 26 mV or more under the kit's
1.6 V at the mixed-process crossings (note 38). Four planted faults are
caught: the bit 2 plate bias PMOS of the drawn bank bias strapped to VDD
(stress_oxide), the tail gate filter resistor drawn with width and length
swapped (phase_noise, the model's row), the well of the drawn keeper's top
device strapped to its drain (wake_time), and the via from the IP coupling
track to the Q core's gate bus left out (LVS of the drawn core). The
sleep_current at ss_hot reads 0.036 uA, where the runs before the
substrate ties of commit 307428d read 0.126 uA: a rerun of the sleep
bench at ss_hot at 863625b (`signoff sim`, extracted blocks) showed that
its EN-high case then started from an
initial solution with the tank nodes at -1.24 V and was still settling
in the 35 to 40 us window, while at 307428d it starts with them at
1.13 V. The bench does not yet check its initial solution; this stands
in signoff/pending.

The whole .ci/run ended with exit 0 after 30 min 46 s and 202 CPU-minutes
of user time. The sign-off of modquad took 1388 s for its rows and 322 s
for its three faults, each with its rebuild, and the four drawn blocks' own
configurations about 2 minutes together. The 30-minute aim is missed by
under a minute on this machine. The transients end once their figure is
decided, with the 2 ps step kept after a convergence run (doc/notes.rst,
note 42).

The drawn blocks are judged each by its own configuration of kind analog,
which ended SIGNOFF PASS in the same run: zero DRC errors in the kit's
deck, an LVS match, the extracted netlist and one own row at the four
corners. In the same run `make tie-reach` measured the farthest part of
each block's N+ active outside NWell from a contacted substrate tie,
against 20 um (the kit's latch-up rule LU.b), on the drawn GDS. The table
below gives their figures.

| Block | Area (um2) | Tie reach (um) | Own row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| follower (one cell, four instances) | 207 | 10.54 | follower_gain ≥ 0.6 V/V | 0.796 | 0.801 | 0.778 | 0.789 |
| bank_bias | 44 | 1.21 | plate_bias_levels ≤ 10 mV | 0.00001 | 0.000001 | 0.00001 | 0.001 |
| midrail | 7,149 | 6.75 | midrail_level_error ≤ 1% | 0.195 | 0.184 | 0.228 | 0.229 |
| qvco_core | 136,530 | 18.73 | symmetry, below | | | | |

The core's own symmetry rows hold on its extracted netlist: the four tank
nodes carry the same wiring within 0.036 fF, the four MC gate lines within
0.20 fF, and |D| is 0.12 fF, each against a limit of 0.5 fF. The core
carries a second planted fault, the outer end strip of the tail tie drawn
over the inner one, which `make tie-reach` catches at 21.73 um. The follower
carries a planted LVS fault (its sink's drain strapped to the foot), which
its configuration catches. doc/qvco_core_layout.png shows the core.

The datasheet, doc/datasheet.rst, gives every figure with its source and
run, the model's terms, the area, the supply current in each state, the
wake time, the mode changes and the power-up time. The crossings of the
specified ranges, the mixed-process corners sf and fs among them, are
recorded in doc/crossings.rst, and the design failures met on the way in
doc/notes.rst.

## 3 Ports

The top level qvco has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -20 to 85 C |
| PD | input | high puts the IP to sleep and overrides EN (every branch off); low wakes it by itself |
| EN | input | acts while PD is low; high runs the VCO; low pulls the MS gate bias line VBSW and the follower sink line to VSS, and keeps IREF, the tail gate line and its filter biased (READY) |
| IREF | input | 100 uA reference current sunk by the IP, zero while PD is high |
| B2, B1, B0 | input | bank code, high switches a capacitor in, code 0 is the highest frequency |
| VTUNE | input | varactor control, 0 V (most capacitance) to VDD (least) |
| LOIP, LOIN, LOQP, LOQN | output | follower outputs, each pair into one LO port |
| IP, IN, QP, QN | inout | tank nodes, to the off-core coils whose centre taps go to VDD |

## 4 Running it

The machine needs ngspice, xschem, Magic, KLayout, the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), Python 3 with its venv module, GNU make, and
the sign-off command `signoff`, which judges every row of the
specification. `make layout` draws the core into
build/layout/qvco_core.gds and the midrail, bank bias and follower beside
it, and writes their LVS netlists, the core's schematic stand-in and every
extracted netlist with the fingers merged and floating metal folded into
its neighbours (modquad.fingers). `make crossings` runs the block and
whole-circuit benches at the crossings of the specified ranges, outside CI
(doc/crossings.rst), and `make phase-breakdown` splits the phase-error sigma
by device group. doc/qvco_core_layout.png is written from the GDS by
`make layout-png`, and `make datasheet-plots RUN=build/signoff/modquad
RUN_NAME="CI at <commit>"` writes the datasheet's plots and generated tables
from one sign-off run. The power_up bench, which no row uses, runs its cases
beside that run with `make power-up RUN=build/signoff/modquad JOBS=8`
before the tables are written.

Set up a virtual environment under build/venv (numpy, scipy, pytest and
matplotlib), then run the main bench at the typical corner. A distribution's
python3 that refuses pip is enough, because only its venv module is used.

```
make venv && make sim BENCH=main CORNER=tt
```

The tuning bench is the command modquad.tuning. It renders
benches/tuning.sp once for each bank code, runs the eight decks four at a
time, each in its own folder (code0 to code7), and moves the sixteen
records up into the run folder, where `python -m modquad.iq tuning` can
read them again.

The mode-change benches (pd_stop, pd_restart, wake_start) are the command
modquad.modes. Each runs its quiet part (sleep, wake) at a coarse step and
only its oscillating part at 2 ps, and hands the node voltages from one
deck to the next with ngspice's wrnodev, the tank ports and the coils'
inner nodes left to the operating point. The sleep, wake and reference
loop benches are plain decks (benches/sleep.sp, benches/wake.sp,
benches/blocks/vtail_loop.sp).

Run the tests and the whole sign-off (this is the test command that CI runs):

```
make ci
```

Besides the tests and `signoff run` of every configuration, `make ci` runs
`make tie-reach`, which measures how far each part of the N+ active outside
NWell in every drawn block lies from a contacted substrate tie
(modquad.tie_reach) and fails a block past 20 um, the kit's latch-up rule
LU.b. The kit's KLayout rule deck passes an N+ shape when any part of it
lies within 20 um of a tie, so a DRC run with that deck does not report the
far part of a long diffusion.

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at the end.
