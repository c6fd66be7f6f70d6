# gmc_lpf

gmc_lpf is a self-calibrating second-order gm-C lowpass for the zero-IF receive baseband of a radio
on SKY130 at 1.8 V. It is a 2.0 MHz Butterworth channel-select filter whose cutoff a start-up
calibration sets within 5% at the process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C)
where it runs. The code is then held, so a later change of temperature moves the cutoff, and a
move across the range takes it out of the 5% window until a reset of the logic calibrates again.
The biquad has three symmetrical current-mirror transconductors and two MIM capacitors near 4 pF. A
replica gm-C integrator is timed against the 10 MHz clock, a StrongARM comparator judges its ramp,
and a successive-approximation search in SystemVerilog sets one 6-bit tail DAC that feeds every
transconductor, so Q stays put while the cutoff moves. Once the code is frozen the replica, its
dummy loads and the DAC's unused units are switched off, and the filter draws about 132 uA at tt.
Every analog block is one SPICE subcircuit
in `cells/`, drawn in Magic (`layout/`) and signed off as extracted. The top level is not drawn, so
the wiring between the blocks is an estimate.

```
                 iref   en                          vin ──────────────┐
                  │     │                                              ▼
            ┌─────▼─────▼──┐ vbp ┌─────────┐ itail ┌─────────────────────────────┐
            │ bias_mirror  ├────►│ cal_dac ├──────►│ gmc_core                    │
            └──────────────┘     └────▲────┘       │  ota1, ota2, ota3 (damping) ├──► vout
                                      │ code, half │  C1, C2                     │
  vcm vstep vth_hi vth_lo             │            │  replica ota, C_rep, dummies│
        │                             │            └───▲───────────▲──────┬──────┘
  ┌─────▼─────┐  rep_p, rep_n ────────┼────────────────┘           │      │ rep_out
  │  cal_mux  │  vrst ──► reset_switch ────────────────────────────┘      │
  │           │  vth ───────────────────────────────► comparator ◄────────┘
  └─────▲─────┘                       │                    │ cmp_out
        │ step, pol            ┌──────┴───────────────┐    │
        └──────────────────────┤ gmc_cal (SystemVerilog)◄──┘
    rep_rst, cmp_clk, done └──────▲───────────────┘
                                      clk, rst_n
```

## Results

The table is the sign-off's own `spec/table.md` from the CI run of commit 82cf084 on 2026-12-26
(`.ci/run` on a clean clone with an empty HOME, 56 minutes on eight cores). `signoff run
signoff/gmc_lpf.toml` ended SIGNOFF OPEN, with everything that failed on `signoff/pending`. Every
analog block is simulated as extracted from its drawn layout, with capacitance only, and the
wiring between the blocks is the estimate in `cells/gmc_lpf.spice`. Each drawn block's own
configuration (gmc_core, cal_dac, bias_mirror, comparator, reset_switch and cal_mux) ended SIGNOFF
PASS in the same run, with the kit's DRC and LVS clean and its own row met at the three locked
corners. Rows of the plain deck benches read "on the schematic" because those decks also drive
pins through the kit's sky130_fd_sc_hd__buf_2, which is simulated from the kit's own SPICE
netlist; every block of the project in them is extracted. Rows marked stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff after calibration | at least 1.9, at most 2.1 | 1.9424 | MHz | ss_1v62_m40c | 1.9424 | 2.056 | met |
| whole circuit calibrates and filters at the typical corner | at least 1.9, at most 2.1 | 1.9884 | MHz | tt | 1.9884 | 1.9884 | met |
| pole quality factor after calibration | at least 0.65, at most 0.78 | 0.7013 |  | ss_1v62_m40c | 0.7013 | 0.72112 | met |
| output noise 10 kHz to 10 MHz, code held, 85 C | at most 200 | 136.9 | uV | ff_1v98_85c temp=85 | 120.24 | 136.9 | met |
| THD, 50 mVpp 400 kHz input, code held | at most 1 | 0.41665 | % | ss_1v62_m40c | 0.24164 | 0.41665 | met on the schematic |
| reset release to frozen code, 10 MHz clock | at most 16 | 13.601 | us | ss_1v62_m40c | 13.601 | 13.601 | met |
| supply current with the calibrated code held | at most 280 | 132.25 | uA | tt | 132.25 | 132.25 | met |
| attenuation at 20 MHz after calibration | at least 38 | 35.505 | dB | ff_1v98_85c | 35.505 | 36.782 | missed (stretch) |
| -3 dB cutoff before calibration, reported only | no limit | 2.5449 | MHz | tt | 2.4088 | 2.6769 | measured (stretch) |
| transconductor open-loop DC gain, least over the replica output range | at least 50 | 73.752 | dB | ss_1v62_m40c | 73.752 | 75.574 | met |
| transconductor phase margin in unity feedback on a filter node | at least 60 | 81.669 | deg | ff_1v98_85c | 81.669 | 82.768 | met |
| comparator input offset, sigma | at most 5 | 1.5148 | mV | tt, sigma of 30 samples | 1.5148 | 1.5148 | met on the schematic |
| time from enable until the tail current stays within 0.2% of final | at most 1.5 | 1.0151 | us | tt | 0.98772 | 1.0151 | met on the schematic |
| model calibrated cutoff against the transistors' | at least -3, at most 3 | -1.15 | % | ss_1v62_m40c | -1.15 | -0.028 | met |
| -3 dB cutoff after calibration, model fed by block mismatch runs | at least 1.9, at most 2.1 | 2.1031 | MHz | tt sample 27 | 1.9199 | 2.1031 | missed |
| self-checking bench of the search around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 3.4264 | ns | tt | 3.4264 | 3.4264 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2065 | ns | tt | 0.2065 | 0.2065 | met |
| routing DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| filter natural frequency against the replica's offset-free ramp at one code | no limit | 6.1245 | % | tt | 4.244 | 7.5243 | measured on the schematic (stretch) |
| sigma of the replica-to-filter tracking over mismatch | at most 0.4 | 1.2379 | % | tt, sigma of 30 samples | 1.2379 | 1.2379 | missed on the schematic (stretch) |
| sigma of the cutoff against the replica's ramp over mismatch, Q error included | at most 1.4 | 2.2469 | % | tt, sigma of 30 samples | 2.2469 | 2.2469 | missed on the schematic (stretch) |
| sigma of the cutoff against the replica's ramp over mismatch, goal for a part at any corner | at most 1 | 2.2469 | % | tt, sigma of 30 samples | 2.2469 | 2.2469 | missed on the schematic (stretch) |
| systematic replica transconductor offset, from its two ramps | at least -0.5, at most 0.5 | 0.17419 | mV | ss_1v62_m40c | -0.00066315 | 0.17419 | met on the schematic |
| sigma of the replica transconductor offset over mismatch | at most 1.5 | 1.8587 | mV | tt, sigma of 30 samples | 1.8587 | 1.8587 | missed on the schematic |
| time from done rising until the filter tail current stays within 0.2% of final | at most 1 | 0.36785 | us | ff_1v98_85c | 0.30885 | 0.36785 | met on the schematic |
| time from reset until the filter and replica tail currents stay within 0.2% of final | at most 1.6 | 0.29083 | us | ss_1v62_m40c | 0.24907 | 0.29083 | met on the schematic |
| change of the replica ramp after the wait that follows reset, against one before done | at most 0.1 | 0.0015834 | % | ff_1v98_85c | 0.00020615 | 0.0015834 | met on the schematic |
| sigma of the change in comparator offset between the two decision levels | at most 0.5 | 0.093165 | mV | tt, sigma of 30 samples | 0.093165 | 0.093165 | met on the schematic |
| worst on-resistance times load of the replica switches | at most 2 | 1.2628 | ns | ss_1v62_m40c | 0.22087 | 1.2628 | met on the schematic |
| decreasing steps of the tail DAC over every code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comparator decision time for 1 mV overdrive at vcm | at most 30 | 16.977 | ns | ss_1v62_m40c | 11.524 | 16.977 | met on the schematic |
| pole quality factor of the model at its frozen code, nominal part | at least 0.65, at most 0.78 | 0.71154 |  | tt | 0.71154 | 0.71154 | met |
| cutoff after calibration, ss, 1.62 V, 85 C, MIM high | at least 1.9, at most 2.1 | 1.9354 | MHz | ss_1v62_m40c temp=85 | 1.9354 | 1.9354 | met |
| cutoff after calibration, ff, 1.98 V, -40 C, MIM low | at least 1.9, at most 2.1 | 2.0485 | MHz | ff_1v98_85c temp=-40 | 2.0485 | 2.0485 | met |
| least distance of either search's code from a rail, ss, 1.62 V, 85 C, offsets emulated | at least 2 | 9 |  | ss_1v62_m40c offset_sign=-1 temp=85 | 9 | 9 | met |
| least distance of either search's code from a rail, ff, 1.98 V, -40 C, offsets emulated | at least 2 | 4 |  | ff_1v98_85c offset_sign=-1 temp=-40 | 4 | 4 | met |
| cutoff after calibration, ss, 1.62 V, 85 C, offsets emulated | at least 1.9, at most 2.1 | 1.9509 | MHz | ss_1v62_m40c offset_sign=-1 temp=85 | 1.9509 | 1.9509 | met |
| cutoff after calibration, ff, 1.98 V, -40 C, offsets emulated | at least 1.9, at most 2.1 | 2.0808 | MHz | ff_1v98_85c offset_sign=-1 temp=-40 | 2.0485 | 2.0808 | met (stretch) |

The model rows compare the real-number model with the transistors at each corner and over 30
mismatch samples, and the logic rows come from Icarus and the OpenROAD flow. The datasheet has the
figures at each corner, the layout and the mismatch run, *Corner crossings* has the crossings of
the corners, and *Matching of the transconductors* records the matching study behind the missed
tracking rows.

## Running it

```
make calibrate    # builds the logic and bench files, then calibrates the whole circuit at typical
make test         # logic, measurement and folder-path tests, then signoff on every configuration
make layout       # draws every analog block in Magic from the kit's device generators, into build/layout
make flow         # places and routes the calibration logic on sky130hd, into build/flow
```

Longer studies run outside CI. `make crossings` runs each block's shortest bench at the
crossings of process, supply, temperature and MIM corner that the locked corners leave out, and
writes *Corner crossings* into `doc/`. `make mismatch` calibrates the whole circuit over 30
mismatch samples at one locked corner (`CORNER=tt` by default, or `ss_1v62_m40c` and
`ff_1v98_85c`) at that corner's own temperature, and prints the spread of the calibrated cutoff at
the frozen code and at the continuous code; `make corner-mismatch` runs it at the two other
corners. `make model-agreement` then runs the model's mismatch bench on the same samples at the
same corner and compares the two sample by sample, into `doc/`. `make code-sweep` steps the DAC
through all 128 half-unit codes at the locked corners and the two range-end crossings, and writes
*Code sweep* (with a plot of gm against code) into `doc/`. `make systematic` calibrates the whole
circuit at the locked corners, the six crossings and the four emulated-offset cases of the
range_end bench, reads each at its continuous frozen code (without the searches' quantization),
and writes *Systematic cutoff error* into `doc/`. `make thd-sweep` steps the THD bench's input
from 50 to 200 mVpp at tt and writes *THD against input amplitude*. All of them take `JOBS=N`.

`make calibrate` prints the frozen code (in half units), the calibration time, and the cutoff and
Q measured at that code. `make test` is what `.ci/run` calls once make is installed.

Both run `make tools` first. It installs Tcl, Icarus Verilog and ngspice from Debian's packages
where they are missing (through sudo when not run as root), and stops with a message when signoff,
Magic, the kit under `PDK_ROOT` or the OpenROAD flow under `FLOW_HOME` is missing, because those
come with the machine. `make plots`
adds gnuplot the same way.

The project needs these tools on the machine:

| tool | used for |
|---|---|
| signoff | the project's sign-off. It runs every bench at the three corners and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | every bench, with the logic co-simulated through Icarus |
| Icarus Verilog 13 | the calibration logic, its testbench and its d_cosim library |
| Tcl 8.6 | measurements, tests and the kit-cell script |
| Magic and Netgen | the layout script of each analog block (`make layout`, part of `make all`), and the sign-off's DRC, LVS and extraction of them |
| gnuplot | the datasheet plots (`make plots`) |
| KLayout's Python module | the layout pictures (`make plots`, through `PYTHON_EXE`) |
| SKY130 under `PDK_ROOT` | device models and the sky130_fd_sc_hd interface cells |
| OpenROAD flow scripts under `FLOW_HOME`, with their OpenROAD, Yosys and KLayout | the calibration logic from RTL to a routed sky130hd layout (`make flow`, and the sign-off's flow bench) |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit per block, and the parent `gmc_lpf` |
| `rtl/` | calibration sequencer `gmc_cal` and its corrected mean |
| `model/` | real-number SystemVerilog model of the DAC, replica, comparator and biquad |
| `tb/` | Icarus testbenches of the logic (alone, around the model, reset test), the model's calibration bench, and the packed wrapper for d_cosim |
| `benches/` | ngspice decks, the shared fixture, the Tcl measurements and the model's fitting script |
| `signoff/` | sign-off configurations of the whole circuit and of each drawn block, the locked limits and the open items |
| `tests/` | tests of the measurements and of a checkout under a path with capitals, with their inputs in `tests/cases/`, and the sign-off's planted faults in `tests/faults/` |
| `layout/` | Magic Tcl script of each analog block, the Magic calls that they share, and gmc_core's size file |
| `flow/` | OpenROAD flow settings, constraints and script of the calibration logic |
| `scripts/` | kit-cell, tool, plot, crossing and mismatch scripts |
| `doc/` | datasheet, design review, matching study and design failures |

## Open items

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints at the end
of every run. The top level is not drawn, so the wiring between the blocks is estimated. The
matched I/Q pair and the second range near 10 MHz are not built. The model's mismatch rows at the
two other locked corners are not in the sign-off, because each would add about 25 minutes of CI;
`make model-agreement CORNER=...` compares the model with the whole circuit there, outside CI.
The project's own goals for matching (the cutoff against the replica at most 1.4% sigma), for the
spread of the calibrated cutoff over the corners, and for a part with its own mismatch at every
corner are missed. The specification's mismatch row at tt (fc_cal_mismatch) is missed by one
sample of 30, 0.15% above the limit; at this random floor and quantization a set of 30 samples
lands whole about one time in two. Three recorded attempts to narrow the spread are left out: ota1
and ota2 at two units missed on their own draw, and every transconductor at two units, which put
30 of 30 inside, and the replica alone at two units both make the whole-part runs too slow for
the benches' 30-minute limits. The analysis is in *Matching of the transconductors* and the
attempts are in *Design failures*.
