# Subgem

Subgem is a fourth-order, 1 dB ripple Chebyshev gm-C band-pass filter for 2 to 40 MHz, built at transistor level on SKY130 for the receive path of a wired broadband transceiver. The transconductors are Nauta inverter cells. Their gm follows (vreg + Vtp − Vtn)·sqrt(βn·βp), so the inverter rail vreg is used as the tuning input. A replica Nauta array is held to the conductance of a res_high_po string by a degenerated five-transistor error amplifier, which drives a thick-oxide PMOS pass device from the chip supply. Each section frequency is then set by a resistor and a MIM capacitor rather than by the supply and the thresholds, over a 2.5 to 5.0 V chip supply and −40 to 125 °C.

The response is split into a high-pass and a low-pass section, close to the Chebyshev prototype's Q of 1.027 in both (0.994 and 1.011 at tt), with Q set by the capacitor ratio. The units' output conductance follows the corner, so the crossed inverters of every common-mode set are split into a fixed part on vreg and a tuning part on a second rail, vq. A Q replica in qtune, eight copies of a filter node pair, holds vq so that the node pair's dc gain equals a ratio of taps on the reference string. This is Nauta's separate supply for the crossed inverters, closed in a loop.

```
 vdd 2.5-5.0 V ──┬──────────────┬──────────────────┬────────────────┬────────────────────────┐
                 │              │                  │                │                        │
               bias ──vbr────► replica ──gate──►  pass             qtune ──────────┐      buffer x2
           (beta multiplier,  (8+8 units, 16 mid, │ vreg           (Q replica x8,   │   (PMOS follower)
            Vgs/R current)     Rref string, trim,  │ 1.18-1.43 V     2-pair amp,     │ vq      │
                               bridge, 5T amp,     │                 vq device)      │ 1.31-   │
                               Schmitt release)    ▼                                 ▼ 1.58 V  │
 inp/inn ──C1──► biquad_lf (high-pass) ──► biquad_hf (low-pass, drawn) ────────────────────────┴──► outp/outn
                                                                                2 pF and 10 kOhm each

 trim search (dvdd 1.8 V)
 refclk, cal ──► trimcal (rtl/trimcal.sv) ──code, osc_en──► trimsel ──code──► replica
 cal_done ◄──────┘  ▲ osc_clk                 (shifters to vdd,  ▲ trim2..0 pins (default)
                    │                          dvdd detector)    │
                  tosc (copy of biquad_hf's loop on vreg and vq, ◄─ osc_run, swing from the string taps)
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | chip supply, 2.5 to 5.0 V |
| vss | ground | |
| inp, inn | input | differential input, capacitive (about 65 pF of MIM per pin into the high-pass section), no DC path |
| outp, outn | output | buffered output, each driving 2 pF and 10 kOhm to vss |
| trim2, trim1, trim0 | input | static trim of the replica reference at vss or vdd levels; weak pulls hold open pins at code 100 |
| vreg | output | inverter rail, for probing only |
| vq | output | rail of the tuning cross pairs, for probing only |
| dvdd | supply | digital supply, 1.8 V (1.60 V at slow_cold, 1.95 V at fast_hot) |
| refclk | input | reference clock, 25 MHz, dvdd levels |
| cal | input | dvdd level. Low: the trim pins set the code and the search logic is held in reset. A rising edge starts a search. High: the found code is applied and held |
| cal_done | output | dvdd level, high once the found code is applied |

The trim pins are the default path and stay in the vdd domain. The found code is taken only while the level-shifted cal is high and a detector on vdd sees dvdd present, so with dvdd absent, late or collapsing the IP runs on its pins.

## Blocks

One block is one subcircuit in one file under cells/. The top-level netlist cells/subgem.spice instantiates them.

| Cell | Contents |
|---|---|
| biquad_lf | high-pass two-integrator loop of unit pairs at two units a side (gm1, gm2, gmq), a common-mode set at each node pair with self, fixed cross and tuning cross pairs, input through C1 |
| biquad_hf | low-pass loop of the same pairs, driven by the gm_in pair from the high-pass node 1, output at node 2; drawn by layout/biquad_hf.py |
| bias | cascoded beta multiplier with res_high_po and start-up (vbn, vbp), a gate line for the buffers (vbpb), and a Vgs/R current for the replica (vbr) |
| replica | replica arrays of 8 units a side, midpoint array of 16 units, 48-segment Rref string with a three-level Kelvin tap tree, Gm-R bridge with resistor load and weak common-mode hold, PMOS level shift, degenerated error amplifier, Schmitt-trigger rail detector and pre-bias of the pass gate |
| pass | 600/0.5 µm g5v0d10v5 PMOS pass device, 10 pF gate capacitor to vdd, 20 pF rail decoupling |
| qtune | Q replica of eight biquad_lf node-2 pairs, level shifts, two-pair error amplifier, state clamp, vq device, 2 pF gate and 5 pF vq capacitors, start-up hold of vq on vreg |
| buffer | g5v0d10v5 PMOS source follower with its bulk at the source and a 0.56 mA current source |
| tosc | master oscillator of the trim search: a copy of biquad_hf's loop with its gm_in replaced by a pair that cancels gmq, an amplitude control referred to the replica string taps osc_hi and osc_lo, an enable that switches its rail off and holds its nodes at vreg, and a squaring comparator into dvdd |
| trimsel | g5v0d10v5 level shifters from dvdd to vdd for cal, the found code and the oscillator enable, clamped low by a dvdd detector; the selection between the trim pins (with their weak pulls) and the found code; rail_good shifted down into dvdd |
| trimcal | rtl/trimcal.sv, synthesisable SystemVerilog: the search logic on dvdd |

The unit is one inverter of nfet_01v8_lvt (2/0.35 µm) and pfet_01v8_lvt (4/0.35 µm). The loop holds a unit at 385 µS. qtune brings its amplifier output (qamp) and its vq device gate (qgate) out as separate pins, joined at the top level, so that the loop bench can break the Q loop there.

## Results

Every figure below is from the sign-off run `signoff run signoff/subgem.toml` that `make check` makes, unless its row says otherwise. biquad_hf is simulated from its extracted layout (capacitance only), and every other block from its schematic with junction areas and estimated wire loads. signoff labels these figures "schematic" because the configuration is of kind models. The four rows of the model come from its command bench in the same run (see Model), and are marked model in the datasheet. Trim is at code 100, so every figure is untrimmed.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 °C | nominal |
| slow_cold | ss | 2.5 V | −40 °C | high |
| fast_hot | ff | 5.0 V | 125 °C | low |

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Lower edge, MHz | 1.5 to 2.5 | 1.951 | 1.571 | 2.413 |
| Upper edge, MHz | 30 to 50 | 38.53 | 31.72 | 47.29 |
| Passband ripple, dB | ≤ 2 | 0.90 | 1.00 | 0.91 |
| Gain at 10 MHz, whole circuit, dB | −3 to 3 | −0.01 | −0.18 | −0.18 |
| THD, 300 mV pp at 10 MHz, dBc | ≤ −34 | −45.9 | −44.3 | −48.6 |
| Rail loop phase margin, degrees | ≥ 50 | 82.9 | 78.7 | 85.9 |
| Q loop phase margin, degrees | ≥ 50 (own row) | 83.1 | 82.5 | 87.1 |
| Q loop dc gain, dB | none | 42.0 | 41.0 | 34.6 |
| High-pass section Q | 0.980 to 1.040 (own row) | 0.994 | 1.023 | 1.006 |
| Low-pass section Q, extracted | 0.996 to 1.058 (own row) | 1.011 | 1.044 | 1.016 |
| Rail within 1% after a 1 µs ramp, µs | ≤ 5 | 1.94 | 2.96 | 1.84 |
| Rail peak, V | ≤ 1.95 | 1.286 | 1.454 | 1.184 |
| Settled rail, V | ≤ 1.8 | 1.284 | 1.434 | 1.184 |
| Reference current within 5%, µs | ≤ 5 | 1.49 | 2.18 | 1.05 |
| vq within 1% after the ramp, µs | ≤ 5 (own row) | 2.31 | 3.13 | 1.95 |
| Highest vq, equal to its settled value, V | ≤ 1.8 (own row) | 1.286 | 1.451 | 1.563 |
| Rail back from the detector's middle state, µs | ≤ 5 (own row) | 0.72 | 1.26 | 0.88 |
| Filter nodes off their live point after the ramp, mV | ≤ 20 (own row) | < 0.001 | < 0.001 | < 0.001 |
| Chip-supply power, outputs loaded, mW | ≤ 20 at tt | 13.8 | 7.2 | 36.5 |
| Upper edge of the model against the transistors, % | ≤ 3 | 0.84 | 0.38 | 1.17 |
| Gain of the model against the transistors, largest difference between the edges, dB | none | 0.08 | 0.05 | 0.10 |
| IM3 on the model, two 150 mV pp tones at 10 and 10.2 MHz, dBc | ≤ −45 (stretch) | −54.4 | −49.9 | −53.3 |
| Lower edge on the model, MHz | 1.5 to 2.5 (own row) | 1.949 | 1.569 | 2.412 |
| Upper edge on the model, MHz | 30 to 50 (own row) | 38.21 | 31.60 | 46.74 |

Untrimmed, the lower edge misses its window at the other temperature end of the fast and slow corners, each with its own passives. These rows of the sign-off run stand on signoff/pending, out of reach after three recorded attempts (failure note "Untrimmed lower edge at the temperature ends of the slow and fast corners"):

| Condition | Lower edge, MHz | Upper edge, MHz | Ripple, dB |
|---|---|---|---|
| ff, −40 °C, res and cap low, 2.5 V | 2.5945 | 49.30 | 0.95 |
| ff, −40 °C, res and cap low, 5.0 V | 2.5974 | 49.45 | 0.93 |
| ss, 125 °C, res and cap high, 2.5 V | 1.4995 | 30.008 | 1.20 |
| ss, 125 °C, res and cap high, 5.0 V | 1.5004 | 30.04 | 1.21 |

| Figure | Limit | Value | Condition |
|---|---|---|---|
| Upper edge shift, 2.5 to 5.0 V | ≤ 2% | 0.14% | tt |
| Regulated unit gm, 2.5 to 5.0 V | ≤ 2% | 0.033% | tt |
| Input-referred noise, 2 to 40 MHz | ≤ 400 µVrms | 165 µVrms | tt, 125 °C |
| Lower edge, 10 mismatch samples | 1.5 to 2.5 MHz | 1.870 to 1.996 MHz | tt |
| Upper edge, 10 mismatch samples | 30 to 50 MHz | 36.44 to 40.34 MHz | tt |
| Ripple, 10 mismatch samples | ≤ 2 dB | 0.95 to 1.36 dB | tt |
| THD, 5 mismatch samples | ≤ −34 dBc | −45.9 to −44.6 dBc | tt |
| Edge drift, −40 to 125 °C (stretch) | ≤ 8% | 4.23% | tt |
| Low-pass section Q, extracted, `signoff run signoff/biquad_hf.toml` | 0.996 to 1.058 | 1.011, 1.044, 1.016 | tt, slow_cold, fast_hot |

The 30-sample ac runs (`make mismatch30`, schematic with biquad_hf extracted) give:

| Corner | Lower edge σ | Lower edges inside | Upper edge σ | Upper edges inside | Ripple, largest |
|---|---|---|---|---|---|
| tt | 2.63% | 30 of 30 | 3.39% | 30 of 30 | 1.56 dB |
| slow_cold | 4.28% | 29 of 30 | 4.31% | 24 of 30 | 1.96 dB |
| fast_hot | 2.38% | 27 of 30 | 2.93% | 30 of 30 | 1.74 dB |

The edge σ budget of 2% is not met. The design review records the contributors and the attempts, and the crossings outside the locked corners with the trim codes that bring them back.

Area: `signoff run signoff/biquad_hf.toml` reports 2523 µm² for the drawn biquad_hf (extracted wiring 433 fF). The other blocks are not drawn, and their area is not estimated beyond their MIM. Summed over the cells' capacitors at the kit's 2 fF/µm², the MIM of the other blocks is 202.6 pF, of which biquad_lf holds 161.5 pF, so the MIM total is 205.2 pF (0.103 mm²) with biquad_hf's 2.7 pF. The layout of biquad_hf is shown in doc/biquad_hf_layout.png.

## Calibrated mode

A rising edge of cal starts the search. trimcal waits 32 reference cycles and for the rail-good flag, enables tosc, and counts reference cycles across 256 oscillator periods (about 165 counts at tt, 0.6% a count). Three successive-approximation decisions from code 100 follow, each after a fresh settle, and the search ends on the code whose oscillator lies nearest its tt frequency. The oscillator is then switched off, the code is held and cal_done rises. A count that overflows, a window that the oscillator does not close, or a reference clock that stops inside a window repeats the decision, and a falling rail-good restarts the search from 100.

The trim bench runs the search in a transient of the whole filter, with trimcal's RTL co-simulated in Icarus and a 25 MHz reference, then drives the trim pins to the found code and runs the ac analysis there and at both neighbours. Its figures at the three corners, from the trim bench of the sign-off run:

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Trial codes | none | 100, 110, 101, 100 | 100, 110, 111 | 100, 010, 001, 000 |
| Found code | none | 100 | 111 | 000 |
| Search time from cal rising, µs | ≤ 40 (own row) | 25.12 | 28.16 | 23.00 |
| Lower edge at the found code, MHz | 1.5 to 2.5, and 1.756 to 2.146 (own row) | 1.951 | 1.878 | 2.039 |
| Upper edge at the found code, MHz | 30 to 50, and 34.68 to 42.39 (own row) | 38.53 | 37.64 | 40.15 |
| Steps from the code nearest 38.53 MHz | ≤ 1 (own row) | 0 | 0 | 0 |
| Oscillator over the upper edge at the third trial | within 1.5% of tt (own row) | 0.99832 | 0.99795 (−0.04%) | 1.00769 (+0.94%) |
| Oscillator current once off, µA | ≤ 1 (own row) | 0.0003 | 0.0001 | 0.060 |
| Oscillator node swing a side once off, mV | ≤ 5 (own row) | 0.112 | 0.042 | 0.0006 |

Untrimmed, the same corners give upper edges of 38.53, 31.72 and 47.29 MHz. In 30 mismatch samples at slow_cold (`make trim-mismatch30`) the search puts 30 of 30 inside both locked windows, against 23 of 30 in the untrimmed ac run (`make mismatch30`), and 29 of 30 inside both calibrated windows, with upper edges of 34.21 to 39.65 MHz. 29 of those samples end on code 111, the top of the trim range. With cal taken low and high again while a 10 MHz tone runs through the filter (`make trim-toggle`, tt), both searches find code 100 and the tone's output moves by 0.15 dB over the run. The transient uses a sine reference and a 1.5 ns step, at which the oscillator reads 0.9% slow against the tosc bench at tt (copies of the search deck at tt, 2.5 to 6 µs, at 1, 1.5 and 2 ns steps), so the ratio row takes its tt value from the trim bench itself.

The oscillator alone, in the tosc bench of the sign-off run:

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Oscillator at code 100, MHz | none | 38.87 | 31.78 | 48.27 |
| Oscillator start from its enable, µs | ≤ 1.5 (own row) | 0.68 | 0.32 | 1.18 |
| Oscillator node swing a side, mV | 20 to 45 (own row) | 33.3 | 36.3 | 30.5 |
| Oscillator current once off, µA | ≤ 1 (own row) | 0.14 | 0.19 | 0.17 |
| dvdd at which the found code is taken, V (trimsel bench) | 0.7 to 1.3 (own row) | 0.94 | 1.02 | 0.86 |
| Search logic, testbench failures and unknown outputs after reset (logic bench) | 0 | 0 and 0 | no corner | no corner |

The search logic takes its resets as levels in silicon. In simulation cal must be low for three reference cycles with the reference running before it rises, which is how the trim bench and the filter's power-up drive it. With cal low, every figure of the sign-off run is the pins' figure, and an ac run at tt with dvdd at 0 V gives the same edges as with 1.8 V (1.9512 and 38.533 MHz).

## Model

model/subgem.sv is a real-number SystemVerilog model of the filter, run in Icarus. It keeps both sides of every filter node as half their difference and their common mode, about the operating point, and advances them by one Heun step of 0.1 ns on each clock edge. Each cell is the group of inverters from one node into another, and puts a current g3·v³ + g2·v² − gm·v − gout·vout into its output node, which integrates it into the node's capacitance. The floating capacitors load only the difference. Node 1 of biquad_lf is kept as the charge between the input capacitors C1 and its cells, driven at the input pins. The buffers are a Thevenin source, their gain and output resistance, into the 2 pF and 10 kΩ load. Real-valued nets have no gate-level mapping, so only the model's structure (one clocked update a step) is synthesisable.

The square term is not in the specification's form of a cell. It is kept because the units' square term, about gm per volt, drives the nodes' common mode at twice the tone frequency, and the next cells' square terms mix it back into the difference at third order. Without it the model's IM3 was 7 to 19 dB better than a transistor two-tone record (failure note "Model IM3 optimistic on a half circuit").

The command bench model (model/bench.py, with model/characterise.py) runs at each corner on the netlist that signoff gives, with biquad_hf extracted, and writes every file into its run folder under build/:

1. It runs the ac bench of the whole filter as the reference and keeps its operating point.
2. It sweeps every cell of both biquads in gate and drain (±150 mV in 10 mV steps) at the operating point that vreg and vq give there, fits a polynomial of total degree five over ±100 mV, and measures the cells' input and output capacitance, the MIM capacitors and the buffer in the same deck. The other capacitors, biquad_hf's extracted wiring included, are read from the netlist.
3. It writes the parameters as the package subgem_params.sv.
4. It runs the model in Icarus, once for a 1 mV input step, whose record gives the transfer and the edges, and once for two tones of 150 mV pp at 10 and 10.2 MHz, whose last 5 µs give IM3.

A self or crossed cell always sees its output at plus or minus its input, so its square and cubic terms take the mixed terms along that line. A forward cell keeps its gate terms, and its terms in its own output voltage go to the self cell of that node. A planted fault (tests/faults/lf_capacitors_short.patch, every biquad_lf capacitor 15% short) moves the model's lower edge to 2.81 MHz at fast_hot in the fault check of the sign-off run, out of its own row's window.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the venv, the layout of biquad_hf and the logic view, then runs the whole filter at tt with no mismatch samples: the ac bench (edges, ripple, peak gain) and the thd bench (THD and gain at 10 MHz) |
| `make rtl` | compiles rtl/trimcal.sv for Icarus and writes its synthesised view for the analog benches (build/rtl/) |
| `make logic` | the logic bench alone: the Icarus testbench of trimcal and its reset co-simulated through trimsel |
| `make trim-crossings` | the trim bench at the passive crossings (125 °C with res and cap high, −40 °C with both low) |
| `make trim-mismatch30` | the trim bench with 30 mismatch samples at slow_cold, with the count of samples inside each window and inside both |
| `make trim-toggle` | the search at tt with a 10 MHz tone through the filter, cal taken low for 2 µs after the first search and high again |
| `make check` | runs the tests of the measurement scripts and of the model, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make review` | the runs kept outside sign-off for the design review, recorded in doc/design_review.rst |
| `make mismatch30` | 30-sample ac runs at tt, slow_cold and fast_hot, printing each edge's σ and the count of samples inside its window |
| `make crossings` | the crossings outside the locked corners (signoff/review/crossings.toml), printing the trim code that brings a missed band back |
| `make layout` | draws biquad_hf into build/layout/biquad_hf.gds; `make layout-plot` redraws doc/biquad_hf_layout.png from it |
| `make linearity` | a transistor two-tone record of IM3 (benches/two_tone.sp, signoff/review/linearity.toml) beside the model bench, at the three corners |
| `make plots` | runs the ac and startup benches at the three corners and the gm, thd and noise benches at tt, then redraws the datasheet's plots in doc/ with scripts/plots.py |

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy, pytest and klayout (installed from PyPI into build/venv by the Makefile, with matplotlib for the plots), Icarus Verilog (iverilog and vvp) for the model and the search logic, Yosys with read_slang for the logic view, OpenROAD with the stock flow in `$FLOW_HOME` for the search logic's layout, and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. A row that fails while it stands on the pending list signoff/pending makes the run end SIGNOFF OPEN instead. signoff/biquad_hf.toml ends SIGNOFF PASS. signoff/subgem.toml ends SIGNOFF OPEN: every locked row is met at the three corners, the trim, logic and flow rows included, and only the own rows of the lower edge at the other temperature end of the slow and fast corners fail (see Results). These stand on signoff/pending, beside the budgets, concerns and crossings of the design review (edge σ, the replica's gm share, the ceiling of vq, the passive crossings at the end of the trim range, a second state of the Q loop in one start-up sample at fast_hot, the oscillator's spread under mismatch) and the parts not built yet. On 8 cores, `.ci/run` in a clean clone with an empty HOME took 13 min 24 s, of which the spec check of the sign-off run took 497 s; the trim bench's search transient, about 7 minutes a corner, is its longest run.

Every row not met and every part not built yet stands in signoff/pending with its reason.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file and the top-level netlist |
| benches/ | one ngspice deck a bench, named as the sign-off rows name them |
| rtl/ | trimcal, the search logic, in synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model, its testbench, and the characterisation and bench scripts of the model bench |
| scripts/ | edge finder, FFT script for THD and IM3, the writer of the logic view, summaries of the mismatch and trim runs, the ngspice raw-file reader and the datasheet plots |
| tests/ | tests of the scripts and the model, and the planted faults in faults/; cases/ holds their inputs and the script that wrote them |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list, and in review/ the crossing and linearity configurations that CI does not run |
| layout/ | the klayout.db script that draws biquad_hf and the script that plots it |
| doc/ | datasheet and its plots, design review, the notes on design failures and the layout picture |
