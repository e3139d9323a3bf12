# ALDRA

ALDRA is a 3.2 GHz integer-N clock PLL for the CK and DQS clock of a DDR PHY on SKY130. A
100 MHz reference drives a tri-state PFD and a cascoded charge pump into a passive
second-order filter. The oscillator is a push-push LC VCO: a tailless cross-coupled
NMOS/PMOS pair drives a 1.6 GHz tank, and the 3.2 GHz second harmonic is taken at the
coil's centre tap, AC-coupled into a resistive-feedback inverter TIA and a buffer with a
duty loop. A TSPC divide-by-2 on one tank node and a TSPC divide-by-8 close the loop at
N = 16 on the tank, so the output is 32 times the reference. Calibration logic in
SystemVerilog, on the reference clock, picks the bank code by counting fb, trims the
core's gm against the amplitude detector, and watches lock. The datasheet is
doc/datasheet.rst.

```
              +-----+  up/dn  +--------+ vctrl +-------------------------+  ct   +-----+   +--------+
 ref 100 MHz ->| PFD |-------->| charge |---+--->| varactor, bank, vco_core |------>| TIA |-->| buffer |--> ck_out
              +-----+         |  pump  |   |    | coil (centre tap ct)     |       +-----+   +--------+    3.2 GHz
                 ^            +--------+   |    +-------------------------+
                 |                 ^     loop      tp |            | tn
                 |                 |    filter        v            v
                 |              +------+        +----------+  +----------+
                 |              | bias |        | tank_buf |  | tank_buf |
                 |              +------+        +----------+  | + dummy  |
                 |                                  | 1.6 GHz +----------+
                 |        fb 100 MHz          +-----------+
                 +----------------------------| TSPC / 16 |
                                              +-----------+
              amp_det senses tp and tn against vref and gives amp_hi to the gm trim
              chf_track moves the varactor's fixed section while track is high, so that
              vctrl stays near vmid as temperature and supply move

 ref, fb, amp_hi --> aldra_ctrl (rtl/) --> bias_en, vco_en, cp_en, hold, track, band, gm; lock, lol
```

## 1. Results

The table gives the figures of the CI run of `signoff run signoff/aldra.toml` on a fresh
clone at commit 49b3b61, which finished green and ended SIGNOFF OPEN with every item that
failed in signoff/pending. The capacitor bank is drawn and simulated from its extracted layout,
and every other block from its schematic, at the three corners of the specification; the
mismatch samples run at tt. The loop rows come from the two-run form (a settling run with
the oscillator and divider fitted to the oscillator fixture's runs at that corner and
placed on a transistor start run, and ten reference cycles on transistors alone),
model_match from the loop model against the whole transistor deck on a phase step, and
jitter from the linear noise budget, an estimate from device noise, and the flow rows from
the logic's OpenROAD flow with OpenSTA at the kit's slow and fast Liberty. The service
rows take the oscillator on transistors at the other temperature end from calibration,
with the varactor's fixed section where chf_track settles it, and the linear loop at each
lock point. The datasheet lists every figure with its bench.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 3.12 GHz | 2.867 | 2.727 | 3.009 | tuning | met |
| range_high | at least 3.28 GHz | 3.451 | 3.316 | 3.59 | tuning | met |
| band_overlap | at least 30 % | 62.9 | 62.1 | 63.7 | tuning | met |
| ref_spur | at most -42 dBc | -80.94 | -83.05 | -84.12 | blocks | met |
| ref_spur_stretch | at most -45 dBc | -80.94 | -83.05 | -84.12 | blocks | stretch |
| fundamental | at most -25 dBc | -60.47 to -42.41 (10 samples) | - | - | output | met |
| fundamental_corners | at most -25 dBc | -52.22 | -45.03 | -52.38 | output | met |
| duty | at least 46 and at most 54 % | 49.83 to 50.5 (10 samples) | - | - | output | met |
| duty_corners | at least 46 and at most 54 % | 50.07 | 50.3 | 48.96 | output | met |
| static_phase | at most 20 ps | 1.338 to 20.37 (10 samples) | - | - | pump | open |
| static_phase_corners | at most 20 ps | 4.57 | 5.566 | 1.517 | pump | met |
| bandwidth | at least 1.4 and at most 2.6 MHz | 2.251 | 2.061 | 2.127 | blocks | met |
| peaking | at most 1.5 dB | 0.937 | 1.254 | 1.15 | blocks | met |
| jitter | at most 1.5 ps | 0.3477 | 0.3881 | 0.3394 | blocks | met |
| jitter_stretch | at most 1.1 ps | 0.3477 | 0.3881 | 0.3394 | blocks | stretch |
| lock_typical | at least 1 | 1 | - | - | loop | met |
| lock | at least 1 | 1 | 1 | 1 | loop | met |
| model_match | at most 20 % | 12.79 | 17.71 | 10.12 | loop | met |
| power | at most 36 mW | 27.53 | - | - | loop | met |
| a2_relation | at most 25 % | 144.3 | 47.7 | 268.5 | tank | out of reach |
| logic_failures | at most 0 | 0 | - | - | logic | met |
| reset_unknowns | at most 0 | 0 | - | - | logic | met |
| flow_period | at most 10 ns | 10 | - | - | flow | met |
| flow_derate | at least 5 % | 5 | - | - | flow | met |
| flow_setup_slow | at least 0 ns | 0.373 | - | - | flow | met |
| flow_hold_slow | at least 0 ns | 0.481 | - | - | flow | met |
| flow_setup_fast | at least 0 ns | 3.64 | - | - | flow | met |
| flow_hold_fast | at least 0 ns | 0.15 | - | - | flow | met |
| flow_route_violations | at most 0 | 0 | - | - | flow | met |
| flow_antenna_violations | at most 0 | 0 | - | - | flow | met |
| rail_recovery_low | at most 3000 ns | 1229 | 1682 | 871.7 | pump_rails_low | met |
| rail_recovery_high | at most 3000 ns | 1165 | 1456 | 935.7 | pump_rails_high | met |
| oxide | at most 1.95 V | 1.813 | 1.723 | 1.908 | tuning | met |
| start_margin | at least 2 | 3.061 | 2.376 | 4.013 | tank | met |
| bias_start | at most 3 us | 1.86 | 2.03 | 1.81 | tank | met |
| step_gain | at least 0.97 | 1.007 | 1 | 0.987 | tank | met |
| out_swing | at least 1 | 1 | 1 | 1 | loop | met |
| out_frequency | at least 3.15 and at most 3.25 GHz | 3.198 | 3.198 | 3.198 | loop | met |
| out_swing_trimmed | at least 1 | 1 | 1 | 1 | output | met |
| out_swing_trimmed_mismatch | at least 1 | 1 to 1 (10 samples) | - | - | output | met |
| hot_after_cold_out_swing | at least 1 | 1 | 1 | 1 | output | met |
| hot_after_cold_fundamental | at most -25 dBc | -55.01 | -45.74 | -61.79 | output | met |
| hot_after_cold_trimmed | at least 1 | 1 | 1 | 1 | output | met |
| hot_after_cold_amp_hi | at least 1 | 1 | 1 | 1 | output | met |
| vco_disabled | at most 5 mV | 0 | 0 | 0 | tank | met |
| gm_walk | at least 1 | 1 | 1 | 1 | output | met |
| service_vctrl_low | at least 0.45 V | 0.8424 | 0.8691 | 0.8167 | service | met |
| service_vctrl_high | at most 1.35 V | 0.8795 | 0.9011 | 0.8553 | service | met |
| service_bandwidth | at least 1.4 and at most 2.6 MHz | 2.217 | 2.23 | 2.147 | service | met |
| service_peaking | at most 1.5 dB | 1.044 | 1.19 | 1.056 | service | met |
| service_oxide | at most 1.95 V | 1.476 | 1.508 | 1.384 | service | met |

The drawn bank has its own configuration, and `signoff run signoff/cap_bank.toml` in the
same CI run ended SIGNOFF PASS: DRC clean in the kit's KLayout deck and Magic's rules, LVS
matched, and bank_step at 0.130, 0.119 and 0.142 LSB at tt, ss_hot and ff_cold against
at most 0.2 (extracted layout). A third configuration, signoff/range_crossing.toml, holds
range_high at fast transistors, 1.89 V and -40 C with the passives high, the crossing of
the specified ranges where the top of the range comes nearest its limit, and ended SIGNOFF
PASS in the same run at 3.2914 GHz against at least 3.28 GHz (tuning bench, bank
extracted). The CI run took 34.4 minutes on 8 cores, against the 30 minutes that CI aims
at and the 45 that it may take. The CPU time of each bench is in the datasheet. Rows that
are not met, and parts not built yet, are listed with their reasons in signoff/pending,
which CI prints.

## 2. Tools

The build needs ngspice 45, xschem 3.4, Magic 8.3 (the bank's layout and extraction),
Icarus Verilog 13, Yosys with its built-in read_slang and OpenROAD-flow-scripts under
`$FLOW_HOME` (the logic's flow), GNU make, Python 3 (standard library only for the tests
and benches, matplotlib for the plots, and the klayout module of `$PYTHON_EXE` for the
layout plot) and the SKY130 PDK under `$PDK_ROOT`. The
project is signed off by the machine's `signoff` command, which the project needs and
never modifies. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its
reason.

## 3. Commands

The main job runs the loop bench at tt and plots the lock transient of its settling run
into doc/plots/lock_settle_tt.png, whatever rows of the bench are still open:

    make lock

The tests netlist every schematic, draw the bank, run the unit tests, run `signoff run` on
each configuration in signoff/ side by side, and print signoff/pending. `.ci/run` installs
what is missing and calls the same command:

    make test

The bank is drawn by `make layout`, which the tests run first: Magic draws it from
layout/cap_bank.tcl and extracts its capacitance, and the parallel fingers and units of
that extraction are merged into build/layout/cap_bank_pex.spice, which every bench
simulates. signoff/cap_bank.toml signs the bank off on its own, with DRC, LVS, extraction
and the bank bench.

A single bench runs at one corner with `signoff sim signoff/aldra.toml BENCH --corner tt`.
The loop, blocks and tank benches run up to three, six and three ngspice processes at
once, one thread each (`ALDRA_LOOP_JOBS` and `ALDRA_BLOCKS_JOBS` set other counts). The
blocks and tank benches start a run beside their first only while the machine has a free
core.
Runs that take longer than CI allows are make targets, and their results are recorded in
the datasheet, failures too:

| Target | Run |
|---|---|
| `make loop-full CORNER=tt` | the whole transistor loop from a 1 ns phase step |
| `make loop-supply` | a 5 % supply step in the locked loop |
| `make -j3 hold-release` | C1 back to vmid through the hold switch from each rail |
| `make service-supply CORNER=tt` | a part calibrated at one end of 1.71 to 1.89 V and used at the other, at the corner's temperature |
| `make -j8 crossings` | the shortest bench of each block at the crossings of the specified ranges |
| `make -j3 plots` | the tuning bench at the three corners, drawn into doc/plots/tuning.png |
| `make layout-plot` | the drawn bank, drawn into doc/plots/cap_bank_layout.png |

## 4. Sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with symbols made by `make symbols` (xschem's make_symbol) |
| spice/ | hand-written levels above the leaf cells |
| layout/ | the bank's Magic layout script, its extraction script and the layout plot |
| rtl/ | calibration logic, synthesisable SystemVerilog |
| flow/ | the logic's OpenROAD flow settings, constraints and the script of the flow bench |
| model/ | real-number SystemVerilog model of the loop and its parameters |
| benches/ | ngspice testbenches and the scripts that run them |
| python/aldra/ | measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, failure notes, attempts and plots |
