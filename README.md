# Subgem

Subgem is a fourth-order, 1 dB ripple Chebyshev gm-C band-pass filter for 2 to 40 MHz, built at transistor level on SKY130 for the receive path of a wired broadband transceiver. The transconductors are Nauta inverter cells. Their gm follows (vreg + Vtp − Vtn)·sqrt(βn·βp), so the inverter rail vreg is used as the tuning input. A replica Nauta array is held to the conductance of a res_high_po string by a degenerated five-transistor error amplifier, which drives a thick-oxide PMOS pass device from the chip supply. Each section frequency is then set by a resistor and a MIM capacitor, and the band holds across a 2.5 to 5.0 V chip supply and −40 to 125 °C.

The response is split into a high-pass and a low-pass section, both with Q = sqrt(C1/C2) = 1.027, which gives exactly the Chebyshev band-pass poles. Each section is centred about 4% low on its own spread. The section_lf bench gives f0 = 1.873 MHz and Q = 1.027 for the high-pass section at tt (`make section`).

```
 vdd 2.5-5.0 V ──┬──────────────┬──────────────────┬─────────────────────────────┐
                 │              │                  │                             │
               bias ──vbr────► replica ──gate──►  pass                        buffer x2
           (beta multiplier,  (8+8 units, 16 mid, │ vreg 1.18-1.43 V           (PMOS follower)
            Vgs/R current)     Rref string, trim,  │                               │
                               bridge, 5T amp,     ▼                               │
                               start-up)                                           │
 inp/inn ──C1──► biquad_lf (high-pass) ──► biquad_hf (low-pass) ───────────────────┴──► outp/outn
                                                                        2 pF and 10 kOhm each
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | chip supply, 2.5 to 5.0 V |
| vss | ground | |
| inp, inn | input | differential input, capacitive (about 33 pF of MIM per pin into the high-pass section), no DC path |
| outp, outn | output | buffered output, each driving 2 pF and 10 kOhm to vss |
| trim2, trim1, trim0 | input | static trim of the replica reference at vss or vdd levels; weak pulls hold open pins at code 100 |
| vreg | output | inverter rail, for probing only |

## Blocks

One block is one subcircuit in one file under cells/. The top-level netlist cells/subgem.spice instantiates them.

| Cell | Contents |
|---|---|
| biquad_lf | high-pass two-integrator loop of unit pairs (gm1, gm2, gmq), a Nauta common-mode set at each node pair, input through C1 |
| biquad_hf | low-pass loop of the same unit pairs, driven by the gm_in pair from the high-pass node 1, output at node 2 |
| bias | cascoded beta multiplier with res_high_po and start-up (vbn, vbp), and a Vgs/R current for the replica (vbr) |
| replica | replica arrays of 8 units a side, midpoint array of 16 units, 48-segment Rref string with a three-level Kelvin tap tree, Gm-R bridge with resistor load and weak common-mode hold, PMOS level shift, degenerated error amplifier, rail detector and pre-bias of the pass gate |
| pass | 600/0.5 µm g5v0d10v5 PMOS pass device, 10 pF gate capacitor to vdd, 20 pF rail decoupling |
| buffer | g5v0d10v5 PMOS source follower with its bulk at the source and a 0.42 mA current source |

The unit is one inverter of nfet_01v8_lvt (2/0.35 µm) and pfet_01v8_lvt (4/0.35 µm). Every transconductor is one unit pair, and Q is set by the capacitor ratio. The loop holds a unit at 385 µS.

## Results

Every figure below is from the schematic (transistor netlist with junction areas and estimated wire loads, no layout yet), taken from the sign-off run `signoff run signoff/subgem.toml` that `make check` makes. Trim is at code 100, so every figure is untrimmed.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 °C | nominal |
| slow_cold | ss | 2.5 V | −40 °C | high |
| fast_hot | ff | 5.0 V | 125 °C | low |

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Lower edge, MHz | 1.5 to 2.5 | 1.913 | 1.511 | **2.608** (missed) |
| Upper edge, MHz | 30 to 50 | 37.56 | 30.09 | 42.18 |
| Passband ripple, dB | ≤ 2 | 1.02 | 1.31 | 0.95 |
| Gain at 10 MHz, whole circuit, dB | −3 to 3 | −0.10 | −0.27 | −0.97 |
| THD, 300 mV pp at 10 MHz, dBc | ≤ −34 | −45.0 | −43.6 | −48.1 |
| Loop phase margin, degrees | ≥ 50 | 84.7 | 80.3 | 88.0 |
| Rail within 1% after a 1 µs ramp, µs | ≤ 5 | 2.52 | 3.81 | 2.11 |
| Rail peak, V | ≤ 1.95 | 1.285 | 1.444 | 1.182 |
| Settled rail, V | ≤ 1.8 | 1.284 | 1.434 | 1.182 |
| Reference current within 5%, µs | ≤ 5 | 1.36 | 3.99 | 1.20 |
| Filter nodes off their live point after the ramp, mV | ≤ 20 | < 0.001 | < 0.001 | < 0.001 |

| Figure | Limit | Value | Condition |
|---|---|---|---|
| Upper edge shift, 2.5 to 5.0 V | ≤ 2% | 0.37% | tt |
| Regulated unit gm, 2.5 to 5.0 V | ≤ 2% | 0.052% | tt |
| Input-referred noise, 2 to 40 MHz | ≤ 400 µVrms | 231 µVrms | tt, 125 °C |
| Chip-supply power, outputs loaded | ≤ 20 mW | 8.54 mW | tt, 3.3 V, from the settled start-up transient |
| Lower edge, 10 mismatch samples | 1.5 to 2.5 MHz | 1.845 to 2.027 MHz | tt |
| Upper edge, 10 mismatch samples | 30 to 50 MHz | 33.36 to 39.08 MHz | tt |
| Ripple, 10 mismatch samples | ≤ 2 dB | 0.95 to 1.28 dB | tt |
| THD, 5 mismatch samples | ≤ −34 dBc | −45.3 to −42.8 dBc | tt |
| Edge drift, −40 to 125 °C (stretch) | ≤ 8% | **8.94%** (missed) | tt |
| Upper edge, model against transistors | ≤ 3% | not built | |
| IM3 on the model (stretch) | ≤ −45 dBc | not built | |

The MIM total, summed over the cells' capacitors at the kit's 2 fF/µm², is 117.7 pF (58,825 µm²), of which the high-pass section holds 82.2 pF.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the whole filter at tt: the ac bench (edges, ripple, peak gain) and the thd bench (THD and gain at 10 MHz) |
| `make check` | runs the tests of the measurement scripts, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make review` | the runs kept outside sign-off for the design review, recorded in doc/design_review.rst |
| `make mismatch30` | 30-sample ac runs at tt, slow_cold and fast_hot, printing each edge's σ and the count of samples inside its window |
| `make crossings` | the crossings outside the locked corners (signoff/review/crossings.toml), printing the trim code that brings a missed band back |

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest (installed from PyPI into build/venv by the Makefile), and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. While rows are open, the run ends SIGNOFF OPEN, with every failing item on the pending list signoff/pending. On 8 cores, `.ci/run` in a clean clone with an empty HOME took 3 min 13 s, of which the spec check of the sign-off run took 173 s.

Every row not met and every part not built yet stands in signoff/pending with its reason.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file and the top-level netlist |
| benches/ | one ngspice deck a bench, named as the sign-off rows name them |
| scripts/ | edge finder, FFT THD script, summaries of the mismatch and trim runs, and the ngspice raw-file reader |
| tests/ | tests of the scripts; cases/ holds their inputs and the script that wrote them |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list, and in review/ the crossing configuration that CI does not run |
| doc/ | design review and the notes on design failures |
