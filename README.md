# aucuba-charge

aucuba-charge is a self-calibrating charge-sensitive readout channel in SKY130 for one CdTe pixel of an industrial X-ray line. It turns the electrons of a 20 to 160 keV photon (4,500 to 36,000 e-) into a pulse of about 315 ns peaking time and a discriminator hit, from a 1.62 to 1.98 V supply between 0 and 70 C. Its charge amplifier is fed back by a self-cascoded FET (SCFET) network whose eight copies form a pole-zero charge multiplier, so detector leakage up to 50 pA flows through the feedback as a bounded DC step and the pulse tail stays clean. At power-up a successive-approximation search in SystemVerilog trims the discriminator so that it flips at the shaper's own baseline, then releases the programmed threshold.

```
           vref                      vbl               vbl, vbls             vth   vbl
            |                         |                 |                      \   /  cal
 pixel -->[csa]--a-->[scfet_array]--x-->[multiplier]--m-->[shaper]--s-->[discriminator]--> hit
 150 fF     ^   in       Cf, SCFET     8 Cf, 8 SCFET   Cf2 || R2   Sallen-Key      ^ trim[4:0]
 leakage    +--------------+           (shared gate and source)     third order     |
   hold switches: in to vref, a to vtop                                        [trim_dac]
 [bias] --> currents, vref, vbl, vbls, vtop, vg, Ib, bias_ok --> [calibration logic] <-- clk, cal_en
```

## Results

Every figure below comes from `signoff run signoff/channel.toml` of 2026-12-22 on commit dfa9ac1, run in the working checkout on 8 cores of an AMD EPYC with `make powerup` beside it, at tt (1.8 V, 27 C), ss_cold and ff_hot; the replica timer's counts are printed by its pulse deck. The csa, scfet_array and multiplier are simulated as extracted from their layouts (capacitance only), the bias, shaper, discriminator, trim DAC and replica timer as schematics. Calibration figures span the bench's 20 mismatch samples at each corner; the per-block parts of the untrimmed offset are printed by each sample.

| quantity | limit | tt | over tt, ss_cold, ff_hot | bench |
|---|---|---|---|---|
| ENC with 150 fF and 50 pA, at 0 and 70 C | at most 300 e- rms (stretch 200) | 146.9 and 163.1 e- rms | 146.9 to 166.9 e- rms (ff_hot, 70 C) | noise |
| shaper code from the replica timer (count of clocks) | | 1 (31) | 2 (34) at ss_cold, 0 (25) at ff_hot | pulse |
| gain at s, with the code the timer sets | | 9.59 uV/e- | 9.59 to 9.70 uV/e- | pulse |
| gain at s, code 1 held | | 9.6 to 9.8 uV/e- | 8.4 to 11.1 uV/e- | linearity, calibration |
| peaking time, 18,000 e- | 240 to 400 ns | 321.6 ns | 288.5 to 345.8 ns | pulse |
| peak nonlinearity, 4,500 to 36,000 e- | at most 1% | 0.069% | 0.030 to 0.252% | linearity |
| distance from baseline 2 us after 36,000 e-, at 0 and 50 pA | at most 1% | 0.004 and 0.006% | up to 0.023% (ss_cold, 50 pA) | tail |
| threshold error after calibration, worst sample | at most 150 e- (stretch 80) | 78.0 e- | 78.0 to 87.7 e- (ff_hot), 4 of 60 samples over 80 e- | calibration |
| mean trimmed error at the baseline | stretch -30 to 30 e- | +13.8 e- | +2.7 to +19.9 e- (ss_cold) | calibration |
| threshold error of the search at power-up, 4 to 17 us after done and 0.5 ms later, no leakage | -150 to 150 e- | -25.0 and -23.6 e- | -73.3 to +2.6 e- (ff_hot) | startup |
| the same with 50 pA | -150 to 150 e- | -11.7 and -11.8 e- | -34.6 to -3.0 e- (ff_hot) | startup_50pa |
| s against its rest while the power-up search votes, no leakage and 50 pA | -50 to 50 e- | +13.0 and +12.8 e- | +12.8 to +16.1 e- (ss_cold, 50 pA) | startup, startup_50pa |
| drift of the flip point from right after done to 0.5 ms later, no leakage and 50 pA | -30 to 30 e- | +1.5 and -0.1 e- | -0.7 to +3.4 e- | startup, startup_50pa |
| untrimmed threshold, sigma | at most 480 e- | 356 e- | 303 to 418 e- | calibration |
| trim range, 15.5 LSB | | 1,942 e- mean | 1,872 to 2,060 e- mean | calibration |
| trim code | -15 to +15 | -5 to +6 | -5 to +7 | calibration |
| search spread from the shaper noise | | 72 to 74 e- rms | 72 to 83 e- rms | calibration |
| calibration done after the supply reaches 90%, no leakage and 50 pA | at most 20 us | 16.4 and 16.4 us | 15.4 to 17.7 us (ss_cold) | startup, startup_50pa |
| missed or false hits after start-up, 3,000 e- threshold, no leakage and 50 pA | 0 | 0 | 0 | startup, startup_50pa |
| missed or false hits, 1,000 to 36,000 e- on 50 pA | 0 | 0 | | channel |
| supply power, idle after calibration | at most 0.45 mW (design budget 0.30 mW) | 0.255 mW | | channel |
| phase margin of the csa, multiplier and shaper loops, the shaper at the timer's code | at least 60 deg | 110.0, 75.2 and 68.3 deg | 107.2 to 110.4, 66.1 to 82.0 and 63.0 (ff_hot, code 0) to 72.7 deg | csa_loop, multiplier_loop, shaper_loop |
| bias current within 5% after the supply reaches 90% | at most 5 us | 1.80 us | up to 2.12 us | bias_start |
| largest on-resistance of the VREF and VBL filters' bypass switches, 1,000 mismatch draws of each, judged at ss_cold | at most 100 kOhm | 3.6 kOhm | 1.6 kOhm at ff_hot, up to 60.9 kOhm at ss_cold (VBL) | bypass |
| model's peak against the transistors', 18,000 e- | at most 3% | 0.74% | 0.22 to 1.57% (ff_hot) | model |
| failed checks of the logic bench, unknown outputs after reset | 0 | 0 and 0 | | logic |
| setup and hold slack of the routed logic, slow and fast corners with 5% derate | at least 0 ns | 66.8 and 0.12 ns | | flow |
| routing violations of the logic | 0 | 0 | | flow |
| supply at which bias_ok releases the logic, 1 ms ramp | 1.30 to 1.60 V | 1.48 V | 1.37 to 1.56 V | bias_start |

The model's figures are the model's and the logic's the RTL's in Icarus; the flow's are the routed sky130_fd_sc_hd netlist's. The trim range covers 5.5, 4.9 and 6.2 sigma of the untrimmed offset at tt, ss_cold and ff_hot. Over the 20 samples at ss_cold the multiplier gives a sigma of 262 e- of it, the shaper 154 e-, the vbls follower 181 e- and the discriminator 161 e-. The calibration bench's search, started by cal_en with vth 45 mV under vbl, left up to 80.7 e- at ss_cold and 87.7 e- at ff_hot (Design notes, Recalibration by cal_en worse at ss_cold); the stretch threshold error of 80 e- is missed in 1 sample at ss_cold and 3 at ff_hot. The residual at the baseline is half an LSB, 60 to 70 e- over the corners, plus the search spread. The search at power-up on the whole channel is judged on the nominal sample in the sign-off, and over the 20 mismatch samples of each corner by the rows of `signoff/powerup/powerup.toml`, which `make powerup` runs. In that run (commit dfa9ac1, the last section of `doc/runs/powerup.txt`) every row was met: the threshold error lay from -99.0 to +59.1 e- right after done and from -98.2 to +55.3 e- 0.5 ms later with no leakage, and from -90.8 to +47.1 and -95.7 to +55.7 e- with 50 pA; while the search voted, vbl lay within 0.017 mV of the string's vbl_raw and vref within 0.002 mV of vref_raw, and s within 22.3 e- of its rest; done came within 17.95 us, and no hit was missed or false. The filters' bypass switches hold the references there (Design notes, Power-up search with vbl still on its filter): with the VBL bypass at 0.42 um, the same rows missed at ss_cold, two samples by up to -1,016 e- (the section before it, `POWERUP_FAULT=tests/faults/vbl_bypass_narrow.patch`). The flip point moved by -16 to +9 e- from right after done to 0.5 ms later with no leakage, and by -48 to +20 e- with 50 pA, where sample 12 passed the drift row's 30 e- at each corner (-43, -48 and -35 e- at tt, ss_cold and ff_hot): at 50 pA node a still approaches its rest for about 100 us after done, and the copies' mismatch carries that to s (Design notes, Flip point lower 0.5 ms after done in one sample).

The replica timer sets the shaper's code at start-up, and the pulse bench runs it. The benches that hold the chain's controls (noise, linearity, tail, and the noise deck that gives the calibration bench its gain) hold code 1, the code that tt picks, because a .noise analysis cannot run the logic; at ss_cold and ff_hot the timer picks codes 2 and 0, so those benches' figures there are for a code the channel does not take. The gain with the code the timer sets is 9.70 uV/e- at ss_cold and 9.69 uV/e- at ff_hot, against 8.51 and 10.84 uV/e- with code 1 held (linearity bench), so the calibration figures in e- are 14% high at ss_cold and 11% low at ff_hot. Scaled by that ratio, the worst threshold error at ff_hot would be 98 e- and the untrimmed sigma there 339 e-, both within their limits; the benches were not run with the timer's own code at those corners. At the six crossed corners the peaking stays within 240 to 400 ns (`make crossed`, recorded in `doc/runs/crossed.txt`); see Design review, Review of the first circuit.

## Commands

The whole channel at typical, with its figures (calibration from a supply ramp, a train of test charges on 50 pA of leakage, idle power):

    make channel

The drawn front end, built from its Magic scripts into `build/layout/`, and its pictures in `doc/`:

    make layout
    make plots

The calibration logic's bench and reset test in Icarus, as signoff runs them, into `build/logic_bench/`:

    make logic-bench

The tests: the Tcl measurement suite, then the whole sign-off of every configuration in `signoff/` (`signoff/channel.toml` and `signoff/front_end.toml`):

    make test

The calibration logic through the kit's stock OpenROAD flow, from synthesis to a routed and finished sky130_fd_sc_hd block at the slow and fast corners, into `build/flow/`:

    make flow

The datasheet, `doc/datasheet.rst`, is generated from `doc/datasheet.rst.in` by `make datasheet VALUES=build/signoff/channel/spec/values.csv RUN="the .ci/run of DATE on commit X"`, which fills its tables from the values that a sign-off leaves and its other figures from the records under `doc/runs/`, and fails on any that is missing (`DRAFT=1` marks them in the text instead). `make figures` runs the linearity, noise and calibration benches at tt into `build/figures/`, plots them into `doc/plot_*.png` with gnuplot (installed from gnuplot-nox when missing), names each run in `doc/runs/figures.txt`, and plots the histogram of threshold errors from the model's record `doc/runs/model_threshold.txt`.

Longer runs record their results under `doc/runs/`: `make slow-ramp` and `make beam-on` run the long calibration cases of the design review at three corners, `make powerup` runs the startup_50pa and startup benches over 20 fixed-seed mismatch samples at each corner, judged by the rows of `signoff/powerup/powerup.toml` (threshold error right after done and 0.5 ms later, vbl and vref within 0.1 mV of the string while the search votes), and adds a section to `doc/runs/powerup.txt` (`POWERUP_LEAKAGE=startup_50pa` runs the first alone, `POWERUP_CORNERS=ss_cold` one corner, and `POWERUP_FAULT=tests/faults/vbl_bypass_narrow.patch` runs a copy of the project with that deliberate test bug applied); its 126 runs took about 3 minutes each, eight at a time on 8 cores (median 182 s on commit dfa9ac1), some 6 CPU-hours in all, past CI's budget of 150 CPU-minutes, so CI does not run it; `make crossed` runs each block's shortest bench at six crossed corners (`signoff/crossed/crossed.toml`), and `make cpu` times every bench of the sign-off. `make model-threshold` runs the real-number model's calibration over 1,000 samples of the untrimmed offset a corner with the search noise at the discriminator (`doc/runs/model_threshold.txt`), and `make model-drift` the drift of the threshold per pA of leakage that appears after calibration, in the model at three corners and on the transistors at tt (`doc/runs/model_drift.txt`). `make model-train` runs the model's Poisson photon train at 1 Mcount/s at three corners (`doc/runs/model_train.txt`). All three start with the model bench at each corner, two corners at a time, and their figures are the model's.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`. |
| ngspice 45 with d_cosim and its Icarus bridge (`ivlng`) | transistor-level simulation, with the calibration logic running in Icarus inside the benches |
| Icarus Verilog 13 | builds `rtl/calibration.sv` for d_cosim (`make logic`) |
| Tcl 8.6 with tcltest | measurements (`tcl/measure`), bench post steps (`tcl/post`), tests (`tests/`) |
| SKY130A PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells at the logic boundary |
| Magic 8.3 | draws the front end from the kit's device generators (`layout/*.tcl`), and extracts it for signoff |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and Yosys | synthesises, places and routes the calibration logic (`flow/`, `make flow`, bench `flow`) |

| gnuplot (Debian's gnuplot-nox) | the datasheet's plots (`make figures` installs it when missing) |
| netgen and KLayout | LVS and DRC inside signoff; KLayout's Python module (`$PYTHON_EXE`) renders the pictures (`layout/plot.py`) |

`.ci/run` installs what is missing, builds the logic and the layout, and runs `make test`.

## Blocks

| cell | file | contents | supply current at tt |
|---|---|---|---|
| csa | `spice/csa.spice` | PMOS (lvt) input folded cascode, hold switches | 32.8 uA |
| scfet_array | `spice/scfet_array.spice` | Cf and SCFET of the feedback, eight copies into x, VG replica and follower | 0.47 uA |
| multiplier | `spice/multiplier.spice` | folded-cascode charge amplifier with a class-A output, Cf2 and R2 | 12.8 uA |
| shaper | `spice/shaper.spice` | third-order Sallen-Key low-pass around a two-stage Miller amplifier, its four capacitors trimmed by a 2-bit code | 37.4 uA |
| discriminator | `spice/discriminator.spice` | two continuous-time stages and an inverter, threshold transmission gates | 13.5 uA |
| trim_dac | `spice/trim_dac.spice` | sign-magnitude current DAC, 1, 2, 4 and 8 units and a half unit | 0.89 uA |
| rc_timer | `spice/rc_timer.spice` | replica of the shaper's resistor and capacitor, charged from the logic's timing output, with a comparator at 3/4 of the supply | 1.91 uA |
| bias | `spice/bias.spice` | weak-inversion beta multiplier, 20 uA reference string, vbls buffer, replica and input currents, supply detector, bias_ok | 41.8 uA |

The currents are each block's own supply branch at rest with 50 pA of leakage, from the bench `currents` (`signoff sim signoff/channel.toml currents --corner tt`, 2026-12-21, on commit 19de173); together they are 141.6 uA. `spice/chain.spice` connects the analog blocks; `spice/channel.spice` adds the calibration logic, the subcircuit `control`, with sky130_fd_sc_hd__buf_2 cells at every crossing. csa, scfet_array and multiplier are drawn, and every channel bench simulates their extracted netlists (capacitance only); the other blocks carry wire-load estimates, and so do the wires between blocks in `spice/chain.spice`.

### Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog | pixel anode, collects electrons |
| vbl | analog out | baseline reference, 0.70 V; threshold generators must sense it |
| vth | analog in | threshold, applied below vbl: threshold in electrons is (vbl - vth) over the gain |
| clk | in | 10 MHz calibration clock; it may stop once done is high |
| cal_en | in | high to calibrate at power-up; a rising edge starts a new search |
| hit | out | high while the shaped pulse is below the threshold |
| done | out | high once the calibration has ended; it falls when a new search starts |
| trim[4:0] | out | trim code: trim4 the sign, trim3 to trim0 the magnitude |

## Layout

The front end is drawn by one Magic script a cell under `layout/`, from the kit's device generators, with every wire drawn explicitly. `make layout` builds `build/layout/CELL.gds`; `make plots` renders `doc/layout_CELL.png`.

| cell | area | matching |
|---|---|---|
| csa | 2,592 um2 | input pair as one 10-finger device, dummy AABBBBAA dummy; sinks and their mirror references in a stacked array whose rows swap sides, with shorted dummy rows at both ends; cascode and mirror pairs mirrored about one axis |
| scfet_array | 6,083 um2 | the nine MIM capacitors in a 5 by 5 grid with Cf at the centre, the eight copies around it and a ring of 16 shorted dummies; the nine SCFET pairs in a 5 by 5 grid the same way; the 85-unit replica in its own well on vtop |
| multiplier | 28,280 um2 | input pair (192/1.5 a side) and sinks as 10-finger devices, dummy AABBBBAA dummy; R2 as six 210 um high-poly bars joined at alternate ends with a dummy bar on each side; the 200 um zero resistor as one bar, which sets the cell's length |

`signoff/front_end.toml` (kind analog) judges the three cells: DRC in KLayout's deck and Magic's full rules, LVS by Magic and netgen, extraction, and one row on each cell (csa_stability, tail_50pa, multiplier_stability) at the three corners on the extracted netlists. Its benches include the schematics of the blocks it does not list. Its layout fault drops one via of the csa script, which LVS catches.

## Calibration

bias_ok holds the logic in reset, with hold high, until the bias current runs and the supply is above about 1.5 V (1.37 V at ff_hot and 1.56 V at ss_cold, figure ok_vdd of the bias_start bench on the nominal sample; over mismatch at ss_cold the release can lie above 1.6 V, close to the lowest supply), and then for a further 2 us. After reset the logic keeps hold high for 48 clocks, which ties the csa input to vref and its output to vtop, while a second sink on vg in the bias holds the SCFET gate a little under its rest level; after the release the gate rises to rest, the direction in which the replica loop is fast. During the hold it also raises timing, which releases the replica timer's capacitor, counts clocks until the synchronised elapsed rises, and sets the shaper's code from the count: 0 under 28, 1 under 33, 2 under 44 and 3 above (1 if elapsed never rises within the hold). Code 0, every capacitor in, holds from reset, and a higher code only switches capacitors out, which keeps the network's charge and the baseline. The code stays until the next reset; a search does not change it. cal is high from reset until the search ends: it connects the threshold node to vbl through 200 kOhm onto 2 pF, which keep the discriminator's kicks off vbl, turns on the half unit, and keeps the VREF and VBL filters bypassed. After the hold the logic waits 32 clocks. The sign and then the four magnitude bits are decided each after 4 settling clocks by a majority of three synchronised votes 3 clocks apart. The half unit is steered opposite to the sign, so each trial applies its magnitude less one half and the residual lies within half an LSB. The sign is the vote at magnitude zero, and a trial bit stays when its vote equals the sign bit. cal then falls, which releases vth and the half unit, and done rises. With cal_en low the logic raises done after the wait with trim at zero, which is how the untrimmed error is measured. A rising cal_en starts a new search without hold, and done falls at once. The code is cleared when the search itself starts, after the wait, so a cal_en pulse that has ended by then raises done again with the code of the last search.

On a slow supply ramp the search therefore runs below the operating range. At 1.6 mV/us done rises at 1.42, 1.52 and 1.58 V of supply at ff_hot, tt and ss_cold, and the code it leaves puts the threshold within 1 to 51 e- of the baseline once the supply is up (`make slow-ramp` of 2026-12-20 on the circuit of commit f31f381, recorded in `doc/runs/slow_ramp.txt`). At ss_cold this done comes 79 us after the supply passes 90%. The three runs took about 76 minutes of wall time side by side.

The calibration bench's transistors are silent in a transient, so its threshold error is the trim residual alone. The real-number model runs the same search 1,000 times a corner with the noise of s added at the discriminator (1,486, 1,262 and 1,845 uV rms at tt, ss_cold and ff_hot, from the noise bench at each corner's temperature) and with the untrimmed offset drawn from the calibration bench's sigma. Its error after calibration was 90.1, 92.0 and 94.8 e- rms, the worst sample -304, +407 and -296 e-, and 10.5, 9.9 and 11.8% of the samples lay over the 150 e- limit (`make model-threshold` of 2026-12-21 on commit 83abeff, recorded in `doc/runs/model_threshold.txt`, in e- over the gain with code 1 held, as in the calibration bench). With the noise at zero the same offsets at tt stay within half an LSB; see Design notes, Threshold error with the search noise.

Leakage that appears after calibration lowers the threshold, because the chain's DC gain equals its pulse area: by 2.30, 2.82 and 1.83 e- per pA at tt, ss_cold and ff_hot in the model, and by 2.29 e- per pA on the transistors at tt, from the baseline of s in the tail bench's runs at 0 and 50 pA (`make model-drift` of 2026-12-21 on commit f0b1a2b, recorded in `doc/runs/model_drift.txt`). At tt 50 pA moves the threshold by about 115 e-, so cal_en must rise again after the leakage changes.

The photon beam must be off from power-up, or from the rise of cal_en, until done: pulses during the search pull the code to one end of its range. At 1 Mcount/s of 18,000 e- photons the code was -15 at tt, ss_cold and ff_hot, with threshold errors of 1,643 to 1,829 e- (`make beam-on` of 2026-12-20 on the circuit of commit f31f381, recorded in `doc/runs/beam_on.txt`).

## Model

`model/` holds a real-number SystemVerilog model of the channel, one module a block, which runs in Icarus around `rtl/calibration.sv` itself. Each block reads as its equation, stepped every nanosecond:

| module | equation | parameters |
|---|---|---|
| `csa_model` (`csa.sv`) | Cf da/dt = i_in + Ib - i_scfet(a), i_scfet = Ib exp((a - a_rest)/(n vt)), i_x = 8 (Cf da/dt + i_scfet); hold ties a to a_rest | CF, A_REST, IB, SLOPE |
| `multiplier_model` (`multiplier.sv`) | Cf2 dm0/dt = -i_x - (m0 - vbl)/R2, and m follows m0 with one lag that lumps the settling of the csa and multiplier loops | CF2, R2, RISE |
| `shaper_model` (`shaper.sv`) | one real pole and a complex pair with gain K about vbl: tau dy1/dt = (m - vbl) - y1, y'' + (w0/q) y' + w0^2 y = K w0^2 y1 | K, TAU, W0, Q |
| `discriminator_model` (`discriminator.sv`) | hit while s + noise lies under the threshold node (vbl while cal is high, else vth) plus the offset and the trim, whose half unit works against the sign while cal is high, after a delay | OFFSET, LSB, HALF, DELAY |
| `rc_timer_model` (`rc_timer.sv`) | elapsed once timing has been high for RC ln 4 | RC |
| `noise_model` (`noise.sv`) | noise at s from two white gaussian sources at x through `multiplier_model` and `shaper_model`: a series source, differentiated, and a parallel source, flat | SERIES, PARALLEL, SEED |
| `channel_model` (`channel.sv`) | the blocks and the calibration logic | all of them |

The bench `model` takes the parameters from the transistors at its corner, with the drawn blocks extracted, through three short decks: the chain with its controls held and a charge of about 9,000 e- (Cf from the step at a; m's decay time from its exponential tail, its step from its area over the decay time, so Cf2 = 8 Q tau_d / area and R2 = tau_d / Cf2, and the lag from the area that the tail misses), the shaper driven at m from 100 Ohm at the baseline with the discriminator as its load (an all-pole fit of its AC response from 10 kHz to 5 MHz, factored into the real pole and the pair), and the discriminator with its trim DAC on ramps of 2 mV/us up and down about vbl at codes 0, +8 and -8 and with cal high (offset, LSB and half unit from the means of the rising and falling flips) and a step to 5 mV under vbl (delay). It writes the parameters into its run folder, runs the model on 18,000 e-, and runs the chain on transistors with the same charge, whose peak the model's must match within 3% (row model_agreement). The model's shaper and the transistor runs hold code 1 of the shaper, as the noise, linearity and tail benches do. IB and SLOPE keep their typical values: the copies cancel the SCFET's discharge, so its slope never reaches s, and IB only moves the baseline by 8 IB R2 K, which the calibration trims. The model's figures are the model's: the Poisson train, the spread of the threshold error with the search noise and the drift per pA of leakage are make targets, recorded under `doc/runs/`.

## Verification

Every row of the specification has its bench under `bench/`, run by `signoff` at tt, ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Test charges are 5 ns voltage steps through a kit MIM capacitor, counted from the integral of the source current. The pixel is a 150 fF kit MIM capacitor with its leakage, and the noise bench adds the leakage's shot noise from a diode carrying the same current. Clocks, controls and vth come through source resistors, and vth follows the vbl pin.

| bench | what it runs | figures |
|---|---|---|
| noise | .noise of the chain at 0 and 70 C, ENC integrated in Tcl | enc_e |
| pulse | the logic's start-up with the replica timer, then 18,000 e- | peaking_ns, replica_clocks, shaper_code |
| linearity | eight charges, 4,500 to 36,000 e-, best-fit line | inl_pct |
| tail | 36,000 e- at 0 and 50 pA | residual_0pa_pct, residual_50pa_pct |
| calibration | 20 mismatch samples a corner of the blocks that set and judge the threshold (bias, multiplier with the copy capacitors at x, shaper, discriminator, trim DAC, the logic): a power-up with cal_en low and ramps up and down at code 0, a search started by cal_en, ramps at the baseline and with s held 0.3 V low; and the noise deck of the whole chain for the gain and the search spread | error_e, untrimmed_e and its part from each block, trim_code, range_e, search_spread_e |
| startup, startup_50pa | whole channel at each corner with no leakage and with 50 pA: calibration from a 5 us supply ramp with cal_en high, ramps of vth through vbl 4 to 17 us after done and 0.5 ms later, charges under and over a 3,000 e- threshold | done_us, trim_code, done_error_e, settled_error_e, drift_e, hit_errors, search_settling_e, vbl_lag_mv and vref_lag_mv (largest distance of vbl from vbl_raw and of vref from vref_raw over the votes) |
| channel | whole channel at tt, charges from 1,000 to 36,000 e- on 50 pA | hit_errors, supply_mw |
| csa_loop, multiplier_loop, shaper_loop | loop gain by double injection in the full network; shaper_loop first runs the pulse deck's start-up and holds the shaper code that the replica timer sets there | pm_deg, and shaper_code and ugf_mhz of shaper_loop |
| bias_start | 1 us and 1 ms supply ramps | settle_us, ok_vdd |
| bypass | the bias with cal high, and 500 copies of each filter bypass switch as `spice/bias.spice` draws it, each its own mismatch draw, at the levels of vbl and vref with the gate at the supply, at the operating point; two mismatch samples, at ss_cold in the sign-off, where the gate drive is least | vbl_bypass_kohm, vref_bypass_kohm (largest), their medians, bypass_kohm, vbl_v, vref_v |
| currents | the chain at rest on 50 pA, one supply branch a block; judged by no row | bias_ua, csa_ua and the rest, supply_ua |
| noise_breakdown | .noise of the chain, output noise power at s by block; judged by no row | csa_pct and the rest, references_pct |
| slow_ramp, beam_on | calibration on a 1.6 mV/us supply ramp, and with 18,000 e- photons at 1 Mcount/s during the search; run by make targets, judged by no row | done_us, done_supply_v, trim_code, error_e |
| model | block decks at the corner for the model's parameters, the model on 18,000 e-, the chain on transistors with the same charge | peak_error_pct, the parameters (cf_ff, cf2_ff, r2_mohm, decay_ns, rise_ns, shaper_gain, shaper_tau_ns, shaper_f0_mhz, shaper_q, offset_mv, lsb_mv, half_lsb, delay_ns) |
| model-threshold (make target, model figures) | the model bench and the noise bench at the corner's temperature; the channel model with the noise model fitted to the .noise of s (rms, correlation at 300 ns) at a 5 ns step, 1,000 power-up calibrations with the untrimmed offset drawn from the calibration bench's sigma; recorded in `doc/runs/model_threshold.txt` | error_worst_e, error_sigma_e, error_mean_e, over_150_pct, over_80_pct, one line a sample |
| model-drift (make target, model figures) | the channel model calibrated at 0 pA and its flip point again at 50 pA, at three corners; the baseline at s at 0 and 50 pA in the tail bench at tt; recorded in `doc/runs/model_drift.txt` | drift_e_per_pa, transistor_drift_e_per_pa_tt, model_minus_transistor_pct_tt |
| model-train (make target, model figures) | at each corner the model and noise benches on the transistors, then the model in Icarus: calibration at power-up, a 3,000 e- threshold, 5,000 photons at 1 Mcount/s (25% in a 59.3 keV line, the rest from 20 to 160 keV) on 50 pA, with the noise model fitted as for model-threshold at a 4 ns step over the train's 5 ms; the line's photons again 2.5 us apart; recorded in `doc/runs/model_train.txt` | pileup_loss_pct, broadening_pct, width_without_e, width_with_e |
| logic | the calibration logic in Icarus, at tt only, since no corner bears on it, around the discriminator's real-number model (`model/discriminator.sv`) with s at the baseline: power-up with cal_en low and high, a search from a rising cal_en after the offset has moved, a cal_en pulse shorter than the wait that must keep the code, offsets of -15.5 to +15.5 LSB in quarter steps (residual within half an LSB), done at its clock and within 18 us of the release of reset (the 20 us budget less bias_ok's 2 us), and the shaper code at replica counts of 24 to 47 and with no elapsed; then the reset test, which starts every register that Yosys finds in the RTL at 0, at 1 and unknown and counts output bits that are unknown or differ between the three runs | bench_failures, reset_unknowns |
| flow | the kit's stock OpenROAD flow (`flow/`) on `rtl/calibration.sv`, platform sky130hd, 10 MHz, slow and fast corners with a 5% derate, at tt only since the flow times its own corners | setup_slack_ns, hold_slack_ns (worst of both corners after routing), drc_errors (the detailed router's violations) |

The measurements are the Tcl package `measure` (raw-file reader, edges, peak with parabolic interpolation, peaking time, baseline return, integral, ENC, noise correlation, best-fit nonlinearity, worst of corners, exponential decay, all-pole fit of a response and its factoring into a real pole and a pair), tested by `tests/measure.test` on the cases in `tests/cases/`, which `tests/cases/make_cases.tcl` writes. The logic bench's own Tcl, which reads the figures and finds the registers in Yosys's netlist, is tested by `tests/logic.test` on hand-written cases in the same folder. The model runs' Tcl (`tcl/model/`: sample statistics, the fit of the noise model and the target it takes from .noise, the baselines of the tail runs, the records) is tested by `tests/model.test`. The photon train's counting and line width (`tcl/model/pileup.tcl`) and its record are tested by `tests/pileup.test` on hand-written runs in `tests/cases/train/` and on gaussian lines of known width.

Open items, rows not met yet and parts not built yet, are listed in `signoff/pending`. The review of the plan and the cases it raised are in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

## Run times

Times as user CPU from `/usr/bin/time`, which counts every ngspice run that a command starts, with the Icarus logic inside it. CPU per run grows with the load on the machine, and machines differ: the runs of 2026-12-20 and those of commits 9b2e938 to 44be74c on 2026-12-21 were made on 8 cores of an AMD EPYC, the `.ci/run`s of commits c4f486f and c942405 on 8 cores of an Intel Xeon at 2.0 GHz, where the tail bench at its three corners, three runs at a time, took 306.6 s of user CPU against the 106.4 s of the record below (`signoff sim -j 3 signoff/channel.toml tail --corner tt,ss_cold,ff_hot`, 2026-12-21), about 2.9 times as much.

| run | CPU | wall | load beside it |
|---|---|---|---|
| `.ci/run` on a clean clone with an empty HOME, commit 988ce5a, 2026-12-22, 8 cores of the AMD EPYC | 152.7 min user and 2.1 min system | 22.8 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit c878168, 2026-12-22, 8 cores of the AMD EPYC | 151.3 min user and 2.1 min system | 22.5 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit 44be74c, 2026-12-21, 8 cores of the AMD EPYC | 113.8 min user and 1.6 min system | 16.9 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit f26bdc2, 2026-12-21, 8 cores of the AMD EPYC | 122.2 min user and 1.7 min system | 19.1 min | none |
| `signoff run signoff/channel.toml` in the working checkout, commit dfa9ac1, 2026-12-22, 8 cores of the AMD EPYC | 175.8 min user and 2.4 min system | 47.7 min | `make powerup`, eight runs at a time |
| `signoff run signoff/channel.toml` in the working checkout, commit 4f68881, 2026-12-21, 8 cores of the AMD EPYC | 117.3 min user and 1.6 min system | 17.6 min | none |
| `signoff run signoff/channel.toml` in the working checkout, commit 9b2e938, 2026-12-21, 8 cores of the AMD EPYC | 128.5 min user and 2.0 min system | 19.3 min | `make powerup` at nice 19 |
| `.ci/run` on a clean clone with an empty HOME, commit c942405, 2026-12-21, 8 cores of the Intel Xeon | 410.4 min user and 3.1 min system | 62.3 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit c4f486f, 2026-12-21, 8 cores of the Intel Xeon | 407.9 min user and 3.5 min system | 60.3 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit 6109ced, 2026-12-20 | 135.2 min user and 1.7 min system | 19.7 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit f31f381, 2026-12-20 | 123.1 min user and 1.7 min system | 17.2 min | none |
| `.ci/run` on a clean clone with an empty HOME, commit c7951ee, 2026-12-20 | 126 min user and 1.7 min system | 17.5 min | none |

CPU of each bench as `make cpu` ran it on 2026-12-20 on the circuit of commit 6109ced (recorded in `doc/runs/cpu.txt`), at tt, ss_cold and ff_hot with the bench's samples, four runs at a time, with `make crossed` running beside it for all but the end of the calibration bench:

| bench | runs | CPU | CPU a run |
|---|---|---|---|
| calibration | 60 | 5,963 s | 99 s |
| channel | 3 (CI runs tt only) | 698 s | 233 s |
| drift | 3 | 839 s | 280 s |
| startup | 3 | 710 s | 237 s |
| linearity | 3 | 399 s | 133 s |
| pulse | 3 | 177 s | 59 s |
| tail | 3 | 106 s | 35 s |
| noise, at 0 and 70 C | 6 | 92 s | 15 s |
| csa_loop, multiplier_loop, shaper_loop | 3 each | 19, 20 and 23 s | 7 s |
| bias_start | 3 | 10 s | 3 s |
| front_end: csa_loop, tail, multiplier_loop | 3 each | 22, 108 and 21 s | 7, 36 and 7 s |

The bypass bench came later: its six runs, two mismatch samples at each corner, took 39.0 s of user CPU six at a time with nothing beside it (`signoff sim -j 6 signoff/channel.toml bypass --corner tt,ss_cold,ff_hot --samples 2` on commit dfa9ac1, 2026-12-22), and its planted fault runs them again. The sign-off now runs the two samples at ss_cold alone, where the gate drive is least.

CI's budget of 150 CPU-minutes is missed on the Intel machine: the run of commit c4f486f took 407.9 CPU-minutes, and on 2 cores it would need about 205 minutes, past CI's 120. The benches that came with the model, the logic bench and the flow add about 14 CPU-minutes of it, as measured alone on the same machine on 2026-12-21: the model bench 56 to 60 s a corner, the flow 228 to 254 s with one core, the logic bench 4.5 s, and their faults, which run the model bench at three corners again and the logic bench once, about 3 minutes. The rest is the circuit benches of 2026-12-20, whose 135 CPU-minutes there are about 390 here; two thirds of it is the calibration bench, whose CPU must come down before CI can land on a 2-core machine of this kind.

The calibration bench is about two thirds of CI's CPU. Each 10 MHz clock cycle costs about 0.2 s, because ngspice lowers trtol to 1 when XSPICE devices are present, and the clock cycles are nearly nine tenths of the time points of a calibration run, so its clock bursts stop a few cycles after done (125 cycles for the power-up, where done came by 14.15 us at ss_cold once vbl was held to the string while the supply rises, and 102 for the search; with 110 and 102 cycles the nominal run at tt took 79 s against 104 s with 125 and 115, `signoff sim signoff/channel.toml calibration --corner tt --samples 0` with other runs beside it). The pulse bench now runs the logic's start-up with the replica timer before its charge, about four times its former CPU.

`make model-threshold` took 740 s of user CPU and 8.1 minutes of wall time, two corners at a time (230 to 260 s a corner), on commit 83abeff, `make model-train` 901 s and 10.1 minutes (285 to 315 s a corner) on commit 2b83edd, and `make model-drift` 323 s and 3.1 minutes (70 to 74 s a corner for the model, 106 s for the tail bench) on commit f0b1a2b, all on 2026-12-21. Timed again alone from the images of those runs at tt, each noise-only run of the noise model took 17 to 18 s at the threshold's 5 ns step over 4 ms and 28 s at the train's 4 ns step over 5 ms, three of them a corner, and the 1,000 samples of the threshold 70 s.

On the AMD machine the CI of commit c878168 took 22.5 minutes on 8 cores and 151.3 CPU-minutes, against 30 minutes and 150: the CPU budget is missed by 1.3 CPU-minutes, about 76 minutes of CI's 120 on 2 cores. The bypass bench and its planted fault, new in that commit, took about 1.3 CPU-minutes of it; the rest of the rise over the 134.1 CPU-minutes of the `.ci/run` of commit 56999e7 (2026-12-22, a clean clone with an empty HOME, 19.9 minutes) was not traced, and runs of one circuit have differed as much before (113.8 and 135.8 CPU-minutes for commits 44be74c and fc29b0a, which differ only in records). After that run the bypass row is judged at ss_cold alone, which leaves 4 of its 12 runs; the CI of commit 988ce5a, which did so, took 152.7 CPU-minutes and 22.8 minutes, 2.7 over the budget. Side by side with the circuit of commit 56999e7 on 2026-12-22, four runs at a time, the benches that this change touched took as much CPU as before: the calibration bench at tt and ss_cold with two samples 431.6 s against 462.0 s, and startup_50pa at the three corners 653.5 s against 643.2 s (`signoff sim` of each, both checkouts at once); the tail bench at its three corners took 106.6 s, as in the record above, so the machine was not slower. Where the rest of CI's rise lies was not found. The CI of commit 44be74c met both budgets, 16.9 minutes and 113.8 CPU-minutes (those of commits f26bdc2 and 6109ced took 122.2 and 136.9 CPU-minutes). CI is still over the 100 CPU-minutes that the calibration bench must bring it to. The Intel machine of 2026-12-21 misses both, as said above. The budget of 60 s of CPU for a whole-channel 25 us transient is missed on the drawn front end: the first 25 us of the channel deck at tt, as signoff wrote it in the CI run of commit f31f381, took 143 s of CPU, and 60 s with the three blocks as schematics (2026-12-20, beside the three runs of `make slow-ramp`). The extracted capacitances make the matrix denser. The calibration bench has no single timing in CI, which runs its 60 samples among the other benches; under `make cpu`, four runs at a time, it took 25.9 minutes of wall time. The sum of the `make cpu` table, 153 CPU-minutes with every channel bench at three corners, is above CI's 136.9 because CI runs the channel bench at tt only and because `make crossed` ran beside most of it, which raises the CPU of each run.
