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

 ref, fb, amp_hi --> aldra_ctrl (rtl/) --> bias_en, vco_en, cp_en, hold, band, gm; lock, lol
```

## 1. Results

The table gives the figures of the sign-off run that CI makes (`signoff run
signoff/aldra.toml`), at the three corners of the specification. All come from the
schematics of the leaf cells. The loop figures come from the two-run form of the
specification: a settling run with the oscillator and dividers fitted to transistor runs
at that corner, and ten reference cycles on transistors alone, started at the lock point
with fb 100 ps early, which also give the power and the output figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low, lowest output (GHz) | at most 3.12 | 2.9034 | 2.7442 | 3.0735 | tuning |
| range_high, highest output (GHz) | at least 3.28 | 3.5035 | 3.3303 | 3.6858 | tuning |
| band_overlap (%) | at least 30 | 55.6 | 53.2 | 56.7 | tuning |
| static_phase_corners (ps) | at most 20 | 7.96 | 7.86 | 2.00 | pump |
| static_phase, 10 mismatch samples (ps) | at most 20 | 5.45 to 17.26 | | | pump |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop, both runs |
| power in lock (mW) | at most 36 | 17.36 | 14.39 | 25.82 | loop, ten-cycle run |
| out_swing, ck_out crosses 20 % and 80 % of vdd | 1 | 1 | 0 (pending) | 1 | loop, ten-cycle run |
| rail_recovery_low (ns) | at most 3000 | 1149 | 1588 | 832 | pump_rails |
| rail_recovery_high (ns) | at most 3000 | 1097 | 1344 | 883 | pump_rails |

The loop bench prints more figures of its runs at each corner.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band, gm picked | 14, 1 | 5, 2 | 25, 1 | start runs on transistors |
| vctrl preset (V) | 0.705 | 0.747 | 0.794 | start runs on transistors |
| Kvco at the tank near lock (MHz/V) | 23.0 | 23.5 | 31.2 | fit of transistor start runs |
| largest phase error, last 20 cycles (ps) | 25.6 | 7.5 | -7.9 | settling run |
| output frequency at ck_out (GHz) | 3.1987 | 3.1854 | 3.1965 | ten-cycle run |
| smallest ck_out cycle (V) | 1.74 | 0.72 | 1.90 | ten-cycle run |
| a2 at the centre tap (mV) | 32.2 | 11.2 | 36.4 | ten-cycle run |
| CPU of the bench (min) | 16.8 | 17.9 | 20.3 | all runs of the bench |

At ss_hot the output frequency reads low because ck_out does not cross mid-supply on
every cycle. CPU minutes move with the load on the machine from run to run. The whole CI
run took 40 minutes on 8 cores, over the 30 minutes aimed at, because the three loop runs
started last.

Rows that are not met, and parts not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## 2. Tools

The build needs ngspice 45, xschem 3.4, Icarus Verilog 13, GNU make, Python 3 (standard
library only for the tests and benches, matplotlib for the plots) and the SKY130 PDK under
`$PDK_ROOT`. The
project is signed off by the machine's `signoff` command, which the project needs and
never modifies. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its
reason.

## 3. Commands

The main job runs the loop bench at tt and plots the lock transient of its settling run
into doc/plots/lock_settle_tt.png, whatever rows of the bench are still open:

    make lock

The tests netlist every schematic, run the unit tests, run `signoff run` on each
configuration in signoff/, and print signoff/pending. `.ci/run` installs what is missing
and calls the same command:

    make test

A single bench runs at one corner with `signoff sim signoff/aldra.toml BENCH --corner tt`.
The loop and blocks benches run up to three and four ngspice processes at once, one
thread each, and `ALDRA_LOOP_JOBS` and `ALDRA_BLOCKS_JOBS` set other counts.
Runs that take longer than CI allows are make targets, and their results are recorded in
the datasheet, failures too:

| Target | Run |
|---|---|
| `make loop-full CORNER=tt` | the whole transistor loop from a 1 ns phase step |
| `make loop-supply` | a 5 % supply step in the locked loop |
| `make -j3 hold-release` | C1 back to vmid through the hold switch from each rail |
| `make -j8 crossings` | the shortest bench of each block at the crossings of the specified ranges |
| `make -j3 plots` | the tuning bench at the three corners, drawn into doc/plots/tuning.png |

## 4. Sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with symbols made by `make symbols` (xschem's make_symbol) |
| spice/ | hand-written levels above the leaf cells |
| rtl/ | calibration logic, synthesisable SystemVerilog |
| model/ | real-number SystemVerilog model of the loop and its parameters |
| benches/ | ngspice testbenches and the scripts that run them |
| python/aldra/ | measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, failure notes, attempts and plots |
