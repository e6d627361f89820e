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
signoff/modquad.toml` of one .ci/run on a clean clone at commit 46060a7
(2026-12-21, 8 cores, empty HOME, Debian's python3 first on the PATH). The
table was written by scripts/results_table.py from that run's
build/signoff/modquad/spec/values.csv. The corners are tt (1.20 V, 27 C),
ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C), with
the kit's wcs passives at ss and bcs at ff. Rows below model_freq_agreement
are the project's own.

A row marked "extracted core" simulates the drawn core from its extracted
netlist (Magic, capacitance only, fingers merged per schematic device by
modquad.fingers), with the bias block, bank bias, midrail, followers and LO
ports on their schematics. values.csv labels these rows schematic, because
sign-off labels a run by the least drawn of its cells. Rows marked
"schematic" come from block benches on the leaf schematics, and rows marked
"model" from the model bench, which simulates the same extracted core and
schematics. The phase noise is the model's estimate from .noise densities.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| function_freq_tt | ≥ 5.1, ≤ 5.51 | GHz | 5.287 |  |  |  | extracted core |
| function_quadrature | ≥ 85, ≤ 95 | deg | 89.97 | 89.99 | 89.96 | 89.95 | extracted core |
| startup_time | ≤ 30 | ns | 5.021 | 6.271 | 6.89 | 4.604 | extracted core |
| startup_sequence | ≥ 45, ≤ 135 | deg | 89.97 | 89.99 | 89.96 | 89.95 | extracted core |
| phase_error_mean | ≥ -1, ≤ 1 | deg | -0.00609 |  |  |  | extracted core |
| phase_error_sigma | ≤ 1 | deg | 0.3268 |  |  |  | extracted core |
| phase_error_sigma_stretch (stretch) | ≤ 0.5 | deg | 0.3268 |  |  |  | extracted core |
| phase_sequence_mismatch | ≥ 45, ≤ 135 | deg | 90.71 |  |  |  | extracted core |
| amplitude_imbalance_sigma | ≤ 0.3 | dB | 0.03069 |  |  |  | extracted core |
| tuning_full_cap | ≤ 5.1 | GHz | 4.869 | 4.848 | 4.758 | 4.869 | extracted core |
| tuning_min_cap | ≥ 5.51 | GHz | 5.799 | 5.822 | 5.782 | 5.776 | extracted core |
| tuning_overlap | ≥ 0 | MHz | 120.3 | 78.15 | 96.14 | 170.1 | extracted core |
| lo_drive_i | ≥ 0.4 | V | 0.9653 | 0.9145 | 0.7503 | 0.887 | extracted core |
| lo_drive_q | ≥ 0.4 | V | 0.9674 | 0.9163 | 0.7516 | 0.8888 | extracted core |
| supply_current | ≤ 18 | mA | 16.03 |  |  |  | extracted core |
| phase_noise | ≤ -102 | dBc/Hz | -113.5 | -113.9 | -111.9 | -111.6 | model |
| phase_noise_stretch (stretch) | ≤ -110 | dBc/Hz | -113.5 | -113.9 | -111.9 | -111.6 | model |
| model_freq_agreement | ≥ -2, ≤ 2 | % | 0.0018 | -0.000155 | 0.01607 | 0.01158 | model |
| startup_seed | ≤ 1 | mV | 0.8403 | 0.8105 | 0.81 | 0.8632 | extracted core |
| startup_sequence_adverse | ≥ 45, ≤ 135 | deg | 89.97 | 89.99 | 89.96 | 89.95 | extracted core |
| tuning_sequence_low | ≥ 45 | deg | 89.91 | 89.94 | 89.93 | 89.93 | extracted core |
| tuning_sequence_high | ≤ 135 | deg | 89.98 | 90 | 89.96 | 89.95 | extracted core |
| lo_sequence | ≥ 45, ≤ 135 | deg | 89.95 | 89.96 | 89.95 | 89.95 | extracted core |
| stress_oxide | ≤ 0 | lines | 0 | 0 | 0 | 0 | extracted core |
| bias_tail_margin | ≥ 0.05 | V | 0.174 | 0.1219 | 0.1116 | 0.2362 | schematic |
| vbsw_buffer_margin | ≥ 60 | deg | 73.01 | 78.77 | 101.1 | 68.83 | schematic |
| vtail_loop_margin | ≥ 60 | deg | 81.46 | 84.1 | 82.36 | 77.55 | schematic |
| phase_noise_code0 | ≤ -102 | dBc/Hz | -112.1 | -113 | -111 | -110.4 | model |
| pn_tail | ≤ -112 | dBc/Hz | -114.9 | -115.3 | -113.5 | -113.3 | model |
| pn_tail_code0 | ≤ -112 | dBc/Hz | -113.7 | -114.2 | -113 | -112.4 | model |
| model_phase_sensitivity | ≥ 0.8, ≤ 1.25 |  | 1.041 |  |  |  | model |
| sleep_current | ≤ 1 | uA | 0.09438 | 0.002751 | 0.2236 | 3.822 | extracted core |
| ready_current | ≤ 0.7 | mA | 0.5969 | 0.5773 | 0.5377 | 0.6183 | extracted core |
| wake_time | ≤ 10 | us | 1.469 | 1.975 | 3.533 | 4.011 | extracted core |
| pd_stop_time | ≤ 50 | ns | 10.45 | 11.74 | 11.19 | 8.828 | extracted core |
| pd_stop_time_negative_seed | ≤ 50 | ns | 10.45 |  |  |  | extracted core |
| pd_stop_current | ≤ 1 | uA | 0.09377 | 0.001957 | 0.2232 | 3.822 | extracted core |
| pd_restart_sequence | ≥ 45, ≤ 135 | deg | 89.97 | 89.99 | 89.96 | 89.96 | extracted core |
| pd_restart_sequence_negative_seed | ≥ 45, ≤ 135 | deg | 89.97 |  |  |  | extracted core |
| wake_startup_time | ≤ 30 | ns | 5.021 | 6.276 | 6.887 | 4.505 | extracted core |
| wake_startup_time_negative_seed | ≤ 30 | ns | 4.996 |  |  |  | extracted core |
| wake_startup_sequence | ≥ 45, ≤ 135 | deg | 89.97 | 89.99 | 89.96 | 89.95 | extracted core |
| wake_startup_sequence_negative_seed | ≥ 45, ≤ 135 | deg | 89.97 |  |  |  | extracted core |

The mismatch rows are 30 fixed-seed samples at tt, and the phase error is
taken at the LO outputs. Every row is met at every corner but two. The
sleep current, and the current after PD rises in RUN, read 3.8 uA at
ff_hot against at most 1 uA: 3.2 uA of it is the subthreshold current of
the two cores' MS and tail stacks, which sit between the tanks at VDD and
VSS, and only a change of the drawn core can cut it (doc/notes.rst, note
31). Both rows stand in signoff/pending, so the configuration ends SIGNOFF
OPEN. Four planted faults are caught: the bit 2 plate bias inverter fed
from VDD (stress_oxide), the tail gate filter resistor drawn with width and
length swapped (phase_noise, the model's row), the keeper's top device with
its n-well on its drain (wake_time), and the via from the IP coupling track
to the Q core's gate bus left out (LVS of the drawn core).

The faults check of that run stopped at once on the tail filter patch,
whose context had moved with the bias sheet. The patch was remade, and the
whole .ci/run was repeated the same way on a clean clone at commit
155365b. It ended with exit 0 after 42 min 52 s, of which 2126 s were the
rows and 379 s the faults, and its values.csv equals the one above line for
line. signoff/modquad.toml ended SIGNOFF OPEN with the two rows above in
signoff/pending and its three faults caught. The longest benches of that
run were tuning (eight decks four at a time, 5.8 to 6.6 minutes a corner on
the loaded machine), lo at tt and code 0 (6.0 minutes) and a phase sample
at tt (4.8 minutes), with the model at tt and code 4 at 4.6 minutes.
The model and tuning benches then came to share one deck runner, and the
whole .ci/run was repeated the same way at commit 25f3941: exit 0 after
37 min 5 s (1862 s of rows, 305 s of faults), with the same values.csv and
the same verdicts.

The drawn core is judged by `signoff run signoff/qvco_core.toml`, which ended
SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, an LVS
match, and the core's own symmetry rows on the extracted netlist. The four
tank nodes carry 133.3 fF of wiring each (spread 0.037 fF), the four MC gate
lines 5.46 and 5.66 fF (spread 0.20 fF), and |D| is 0.12 fF, each against a
limit of 0.5 fF. The core measures about 504 by 202 um (101,760 um2), and
doc/qvco_core_layout.png shows it.

The datasheet, doc/datasheet.rst, gives every figure with its source and
run, the model's terms, the area, the supply current in each state, the
wake time, the mode changes and the power-up time. The crossings of the specified ranges are recorded in
doc/crossings.rst, with every row met, and the design failures met on the
way in doc/notes.rst.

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
from one sign-off run.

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

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at the end.
