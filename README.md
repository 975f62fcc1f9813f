# GULSA

GULSA is a fully differential IF programmable-gain amplifier for the first IF strip of a receiver on SKY130. It covers 0 to 24 dB in 6.02 dB steps with at least 100 MHz of bandwidth at every step, cancels its own output offset after reset with a 6-bit trim DAC, and rejects supply noise from the neighbouring digital baseband. The core (input pair, steering arrays, bleeds, loads, degeneration and the constant-gm pair) is drawn in Magic and simulated from its extraction. Every other cell is simulated from its schematic.

## Block diagram

```
            vdd ─┬──────────────┬───────────────────────────────┐
                 │ cascoded PMOS loads (vgp, vcp) ◄── gulsa_cmfb ◄┤ cm (RL tap, 9.8 pF)
   inp ──┐       │                     replica, error amplifier │
         │  input pair, split tails, Rdeg     and integrator     │
   inn ──┤       │   PMOS bleeds into the steering nodes (vbl) │
         │  steering arrays 1+1+2+4+8, lvt cascodes ─ outp/outn ┴── RL 2 x 2.4 kOhm
         │       ▲ gl/gd/gc from gulsa_steer ◄── gain[3:0]         ▲
         │       │                                                 │ trim DAC (gulsa_trimdac ◄ gulsa_iref)
         └── gulsa_calsw ── preamp ── StrongARM ── cmp ──► gulsa_cal (SystemVerilog) ──► trim[5:0], half
                 gulsa_bias + gulsa_ota: constant-gm bias around MB1, MB2 and RB, vtn, vcas, vcd, vbl, vocm, bias_ok
```

The input pair converts the input voltage into a current that the steering arrays pass to the loads in steps of 2^n/16, and the rest is dumped to vdd. A PMOS bleed feeds about half of the tail current into each steering node, so the steering arrays, their cascodes and the loads carry only the rest, and the stack keeps its devices in saturation at 1.62 V and 85 C. The bleed's share falls to about 40 % when cold, where a larger one would starve the steering arrays on the signal's troughs, and the common-mode loop's replica copies the bleed. The load cascodes of a segment that dumps are switched off with it, so they add no channel capacitance to the output. The constant-gm bias uses a resistor of the same unit as RL and Rdeg, so the gain is set by resistor and device ratios. The common-mode loop feeds the loads' diode with a replica of the steered current switched by the same gain bits, so its loop gain does not follow the code, and an integrator beside its error amplifier removes the replica's remaining error at DC. The load cascodes' gate vcp comes from a diode that carries a copy of the load current, so the load sources keep about 0.29 V at every code and the cascodes stay out of triode at the low codes when hot. After reset the calibration logic shorts the input, searches the trim code at the gain in use and raises ready. A change of gain_in, held for two clocks, runs the search again.

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/gulsa.toml` on revision d02e5c0, made by `.ci/run` in a clean clone in 1559 s of wall time (its table is build/signoff/gulsa/spec/table.md). The clean-clone run on 768ee8d, whose circuit is the same, gave the same figures in 1513 s, except the preamp's sigma before its bench moved to the new vocm. doc/datasheet.md has every row of that run at each corner, with the source of each figure, the conditions of use and the plots. The core was simulated from its extracted layout (capacitance only, fingers merged into devices) and every other cell from its schematic. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors, and ff at 1.98 V and 85 C with low ones. The run ends SIGNOFF OPEN: the three rows that failed stand in signoff/pending as open items (mean and 3 sigma of the gain under mismatch at ss, and the headroom at code 1111 at 1.62 V and -40 C).

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Gain, code 0000 (dB) | -0.036 | 0.073 | -0.049 | 0 ± 0.6 | ac |
| Gain, code 0001 (dB) | 5.976 | 6.085 | 5.964 | 6.02 ± 0.6 | ac |
| Gain, code 0011 (dB) | 11.98 | 12.10 | 11.96 | 12.04 ± 0.6 | ac |
| Gain, code 0111 (dB) | 17.98 | 18.10 | 17.96 | 18.06 ± 0.6 | ac |
| Gain, code 1111 (dB) | 23.96 | 24.07 | 23.95 | 24.08 ± 0.6 | ac |
| Gain, code 0000, 10 samples (dB) | -0.23 to 0.35 | -0.21 to 0.58 | -0.21 to 0.28 | 0 ± 0.6 | ac |
| Gain, code 0001, 10 samples (dB) | 5.74 to 6.31 | 5.76 to 6.48 | 5.78 to 6.28 | 6.02 ± 0.6 | ac |
| Gain, code 0000, mean and 3 sigma over 30 samples (dB) | -0.58 to 0.53 | -0.62 to 0.78 (missed) | -0.53 to 0.46 | 0 ± 0.6 | ac |
| Gain, code 0001, mean and 3 sigma over 30 samples (dB) | 5.47 to 6.50 | 5.45 to 6.74 (missed) | 5.51 to 6.44 | 6.02 ± 0.6 | ac |
| Gain, worst distance from nominal over the codes at 1.62 and 1.98 V, -40 C and at 1.98 V, 85 C (dB) | 0.18 | 0.22 | 0.25 | 0.6 | ac |
| Gain, worst distance from nominal at 1.62 V, 85 C (dB) | 0.35 | 0.20 | 0.56 | 0.6 | ac |
| -3 dB bandwidth, lowest over the codes, at code 1111 (MHz) | 130.5 | 119.0 | 146.0 | at least 100 | ac |
| -3 dB bandwidth, lowest at -40 C and at 1.98 V, 85 C, code 1111 (MHz) | 126.4 | 111.6 | 146.0 | at least 100 | ac |
| -3 dB bandwidth at 1.62 V, 85 C, codes 0000 to 0011 (MHz) | 127.2 | 112.4 | 147.1 | at least 100 | ac |
| -3 dB bandwidth at 1.62 V, 85 C, codes 0111 and 1111 (MHz) | 121.9, 110.4 | 108.8, 100.5 | 138.4, 121.4 | at least 100 | ac |
| Output common mode less vocm, worst code (mV) | 5.7 | 11.2 | 4.2 | ± 30 | ac |
| Smallest vds less vdsat over the signal stack and bias strings, code 0000, worst of 1.62 and 1.98 V, -40 and 85 C (mV) | 54.7 | 50.7 | 51.0 | at least 50 | headroom |
| The same at code 1111 (mV) | 46.1 (missed) | 50.3 | 40.8 (missed) | at least 50 | headroom |
| THD, code 0000, 300 mVppd out (dBc) | -47.6 | -41.9 | -51.2 | at most -38 | thd |
| THD, code 0000, worst at 1.62 and 1.98 V, -40 and 85 C (dBc) | -42.8 | -40.7 | -45.2 | at most -38 | thd |
| THD, code 1111, 300 mVppd out (dBc) | -72.6 | -75.0 | -69.7 | at most -38 | thd |
| THD, code 1111, worst at 1.62 and 1.98 V, -40 and 85 C (dBc) | -54.9 | -57.0 | -53.2 | at most -38 | thd |
| Input-referred noise at 10 MHz, code 1111 (nV/rtHz) | 5.16 | 4.75 | 5.31 | at most 6 | noise |
| Offset after calibration, code 1111, 10 samples (mV) | 0.38 to 2.76 | 0.33 to 4.06 | 1.12 to 2.76 | at most 10 | cal |
| Offset before trim, code 1111, 10 samples (mV) | 1.6 to 17.8 | 1.2 to 18.9 | 1.9 to 16.4 | printed | cal |
| Clocks from reset release to ready | 50.2 | 50.2 | 50.2 | at most 64 | cal |
| Trim span from mid-range, code 1111 (mV) | 186.7 | 182.7 | 190.9 | at least 160 | trim |
| Half-LSB cell over the mean trim step | 0.498 | 0.498 | 0.498 | at most 0.5 | trim |
| Preamp offset sigma, 30 samples (mV) | 0.48 | 0.48 | 0.47 | at most 1.5 | preamp |
| Supply rejection, lowest to 20 MHz, code 1111, worst of 10 samples (dB) | 67.3 | 61.4 | 67.8 | at least 40 | psrr |
| Power after calibration (mW) | 5.90 | | | at most 8 | power |
| Phase margin, bias loop (deg) | 59.8 | 63.1 | 56.9 | at least 45 | loops |
| Phase margin, reference loop (deg) | 89.1 | 87.2 | 90.9 | at least 45 | loops |
| Phase margin, common-mode loop, code 0000 (deg) | 55.3 | 61.4 | 51.9 | at least 45 | loops |
| Phase margin, common-mode loop, code 1111 (deg) | 78.1 | 83.0 | 76.9 | at least 45 | loops |
| Start-up after the supply reaches 90 % (us) | 0.45 | 1.09 | 0.18 | at most 5 | startup |
| Whole circuit, largest gain error over the five codes, tone running through every search (dB) | 0.121 | 0.072 | 0.132 | at most 0.6 | system |
| Model against transistors, largest gain gap at 10 MHz (dB) | 0.003 | 0.006 | 0.002 | at most 0.2 | model |
| Output common mode within 10 mV after a change from code 1111 to 0000 (ns) | 1320 | 1496 | 936 | at most 2000 | model |
| Logic bench failures, of 371 cases | 0 | | | at most 0 | logic |
| Unknown outputs after reset | 0 | | | at most 0 | logic |
| OpenROAD flow: violations, worst setup and hold slack (ns) | 0, 37.91, 0.066 | | | 0, at least 0, at least 0 | flow |

The noise bench prints its breakdown by device group, the bleeds (bleed) apart. The psrr bench finds its trim by an ideal search on DC operating points, with the half-LSB cell on and the logic's bit order, and not by the calibration logic itself. Without mismatch every code at every corner lies within 0.13 dB of nominal. Under mismatch the gain at codes 0000 and 0001 stays inside its window in every sample, and mean and 3 sigma miss only at ss (gain_c*_3sigma in signoff/pending); the bias mirror and the constant-gm pair are not yet changed together (L-24 in doc/design_review.rst).

Compared with the run on fa89e55 before the bleed (doc/headroom.rst), the lowest bandwidth rose from 120.6, 111.8 and 129.3 MHz at tt, ss and ff, THD at code 0000 improved from -44.4, -41.0 and -46.6 dBc, the noise fell from 5.23, 4.82 and 5.33 nV/rtHz, the supply rejection rose from 63.1, 60.9 and 63.3 dB and the power fell from 6.02 mW. The common-mode loop's phase margin at code 0000 fell from 58.2, 61.5 and 56.5 degrees, and the offset before trim widened from at most 15.6 mV to 18.9 mV, which the bleeds' mismatch adds.

The rows over the supply and temperature range run the ac, thd and headroom benches at 1.62 and 1.98 V and -40 and 85 C at tt, ss and ff in CI, and every gain and bandwidth row is met there. At 1.62 V and 85 C the closest are the gain at code 1111 at ff (23.52 dB against 23.48) and the bandwidth at code 1111 at ss (100.5 MHz). The headroom rows need every conducting device of the signal stack and of the bias strings that set vcl, vcas, vcp and vocm to keep 50 mV above vdsat. At code 1111 the load source keeps only 46.1 and 40.8 mV at tt and ff at 1.62 V and -40 C, and that row stands open. The crossed corners ss_rc_low and ff_rc_high (slow transistors with low resistors and capacitors, fast transistors with high ones) stay in make crossings (doc/crossings.rst, revision 2913cbf, whose circuit is that of 768ee8d), where every locked row is met at 19 of the 20 crossings. The skewed corners sf and fs are not among them. With slow NMOS and fast PMOS at 1.62 V the common-mode loop has no margin at code 1111 and fails to hold the output there. With fast transistors, high resistors and capacitors at 1.62 V and 85 C the bandwidth at code 1111 is 97.0 MHz, and at ff, 1.62 V and -40 C the output common mode sits 30.4 to 30.6 mV above vocm at codes 0000 to 0111 against the project's 30 mV rows, which CI judges at the sign-off corners only. Both stand in signoff/pending. The start-up holds at every corner from -40 to 85 C in 5 C steps (doc/startup_temperatures.rst), and after a 100 us supply ramp the calibration ends within 1.4 mV at tt, ss and ff (doc/slow_ramp.rst), both on earlier revisions that they name and not run again on this one.

### Real-number model

model/gulsa_model.sv holds the analog part as equations: a gain, an output pole and a third-order coefficient at each thermometer code, the input-referred offset, the trim DAC's step and the half-LSB cell, the input short, the amplifier's own noise as a seeded sequence, the supply-to-output gain and the output common mode's settling after a code change. The model bench (model/fit.tcl) fits them at each corner from runs of the whole analog part, extracted core included, and compares the model's gain at 10 MHz with the transistors' in the same run. In the sign-off run on d02e5c0 the largest gap over the five codes was 0.003, 0.006 and 0.002 dB at tt, ss and ff, and the output common mode settled within 10 mV 1320, 1496 and 936 ns after a change from code 1111 to 0000, which the row cm_settling holds below 2 us. The records too long for CI (doc/model_records.rst) come from the model fitted at tt on revision 768ee8d, and its 1000 calibrations left at most 6.07 mV of residual with the model's noise on and 2.96 mV with it off.

### Calibration logic bench

tests/logic/run.tcl runs gulsa_cal against the model in Icarus over the cases in tests/cases: every trim code, offsets 0.05 and 0.01 steps either side of every code boundary and beyond both ends, resets, gain changes and glitches mid-search and around ready, the non-thermometer codes, a late bias_ok and cases with the model's noise on. The reset test drives unknown inputs and checks every output bit after reset. The half-LSB cell is 0.498 of the mean trim step in the fit at tt, so the cases 0.01 steps above a boundary end at the right code, and tests/cases/logic_misses.txt lists no miss. In the sign-off run on d02e5c0 every case passed and no output was unknown.

### Calibration logic through OpenROAD

`make flow` (flow/run.sh) takes rtl/gulsa_cal.sv through the stock OpenROAD-flow-scripts flow on sky130hd from flow/config.mk and flow/constraint.sdc, working in build/flow: 38 flops and 242 cells in all (tap cells aside, 39 % of an 80 um square core), repaired at ss_100C_1v60 and ff_n40C_1v95 together, with the port delays counted from the registers' mean clock arrival once the tree is built. The script then times the final layout in OpenROAD with each corner loaded on its own, parasitics from the kit's max and min rules and a 5 % derate. In the sign-off run on d02e5c0 the flow left no routing or antenna violation, a worst setup slack of 37.91 ns (slow) and a worst hold slack of 0.066 ns (fast: the removal check where the reset synchroniser releases the sequencer's registers).

### Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, and each must be caught.

| Fault | Block | Caught by | Why |
|---|---|---|---|
| inverted_load_gate_driver | gulsa_steer | gain_c3 | the weight-4 load gates are driven the wrong way, so the gain at code 0111 falls to 4.3 to 6.7 dB over tt, ss and ff (sign-off run on d02e5c0) |
| short_trim_msb | gulsa_trimdac | trim_up | bit 5's current source has bit 4's multiplier, so the DAC spans 47 units instead of 63 and the span above mid-range falls to 136.6 to 142.9 mV over tt, ss and ff (sign-off run on d02e5c0) |
| dump_cascode_gate | layout of gulsa_core | lvs (signoff/core.toml) | the dump cascodes of the weight-8 segment take their gate from gc3 in place of vcl, so the drawn core no longer matches its schematic |
| gain_sync_single_stage | gulsa_cal | logic | a code seen at one clock edge only is acted on, which the glitch and bit-skew cases see |

## Use

| Command | What it does |
|---|---|
| `make sim` | Runs the whole circuit on transistors through power-up, calibration and a 10 MHz tone at every code, at `CORNER=tt` unless another corner is given (`make sim CORNER=ss`). It prints the gain at each code, the offset before and after trim and the clocks to ready. |
| `make check` | Builds everything from source (schematic netlists, logic, the core's GDS and its extraction), runs the measurement scripts' tests, then `signoff run` on every configuration in signoff/. CI runs this through `.ci/run`. |
| `make layout` | Draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's own row) and the ac bench on the extracted core at tt. `make layout-png` renders doc/gulsa_core.png. |
| `make crossings`, `make startup-temperatures`, `make slow-ramp` | The sweeps outside CI, which rewrite their tables under doc/. |
| `make resistor-checks` | Small decks on the kit's resistor and MIM units behind two of the failure notes. |
| `make mismatch-groups` | Runs the ac bench with mismatch samples at `CORNER` and again with the mismatch of one device group at a time, for doc/mismatch_groups.rst. |
| `make model` | Fits the real-number model at `CORNER` from block runs (the model bench) and prints its gain against the transistors'. At tt it also rewrites model/gulsa_tt.params, which the logic bench reads. |
| `make model-records` | THD against amplitude, the gain over frequency and 1000 calibrations on the model, written to doc/model_records.rst. |
| `make flow` | Takes the calibration logic through OpenROAD and prints its violations and slacks. |
| `make datasheet` | Writes doc/datasheet.md and its plots from the last sign-off run, and starts one if there is none. |

The project needs the `signoff` command, the sign-off tool installed on this machine, which runs the benches at every corner and judges each figure against the locked limits in signoff/gulsa.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp, inn | input | DC-coupled, common mode 1.0 V |
| outp, outn | output | common mode 23/40 of vdd (1.035 V at 1.8 V), 250 fF each |
| clk | input | 20 MHz |
| rst_n | input | active low, asynchronous assert, released at least 5 us after vdd reaches 90 % |
| gain_in[3:0] | input | B3..B0; the thermometer codes 0000, 0001, 0011, 0111 and 1111 are specified |
| ready | output | high once the trim is set at the gain in use |
| trim[5:0] | output | the trim code found |

## Files

| Folder | Contents |
|---|---|
| layout/ | gulsa_core.tcl, the Magic script that draws the core, merge_fingers.tcl, which merges the extraction's fingers into devices, and png.py |
| xschem/ | one leaf cell a schematic, with its symbol; the regular cells are typed out by the scripts beside them (gulsa_core.tcl, gulsa_cmfb.tcl, gulsa_steer.tcl, gulsa_bias.tcl, gulsa_ota.tcl and gulsa_iref.tcl, with sch.tcl) |
| spice/ | the levels above the leaf cells: gulsa_open (loops broken, with the core's well junctions), gulsa_analog, gulsa_logic (the calibration logic in d_cosim with kit buffers) and gulsa, and pw2dn.spice, the kit's p-well to deep n-well junction without its series resistance |
| rtl/ | gulsa_cal.sv, the calibration logic |
| model/ | gulsa_model.sv, the real-number model, fit.tcl, which fits it, its fitted parameters at tt, and the model's benches |
| flow/ | the OpenROAD configuration, constraints and script of the calibration logic |
| datasheet/ | the datasheet's generator |
| tb/ | one ngspice deck a bench, and the shared drives in fixture.spice |
| meas/ | Tcl measurement scripts run after the benches, tested by tests/all.tcl |
| signoff/ | the sign-off configurations (gulsa.toml for the whole circuit, core.toml for the drawn core), the locked limits and the open items |
| sweeps/ | the scripts and configuration of the sweeps outside CI |
| tests/ | the measurement scripts' tests (all.tcl), the logic bench and reset test (logic/), the cases that the project writes itself (cases/) and the planted faults (faults/) |
| doc/ | the datasheet and its plots, the design review record, the log of design failures, the notes on headroom and on gain under mismatch, the records of the attempts behind each out-of-reach row (attempts/), the layout's reference page and picture, the model's records and the sweeps' tables |
