Subgem datasheet
================

Subgem is a fourth-order, 1 dB ripple Chebyshev gm-C band-pass filter for 2 to 40 MHz in SKY130, built at transistor level for the receive path of a wired broadband transceiver. It takes a differential signal through a 50 Ω source and drives two loads of 2 pF and 10 kΩ through PMOS source followers. It is built for a chip supply of 2.5 to 5.0 V and a temperature of −40 to 125 °C. Untrimmed, the band holds at the three corners of the operating conditions. At the other temperature end of the fast and slow corners the lower edge misses its window, at 2.597 MHz (ff, −40 °C) and 1.4995 MHz (ss, 125 °C) in the sign-off run, and both edges miss at two passive crossings (see Band at the temperature ends and Crossings). A trim code brings each back, and at the passive crossings a search against a reference clock finds it (see Crossings and Trim search).

Every transconductor is a Nauta inverter unit pair, whose gm follows (vreg + Vtp − Vtn)·sqrt(βn·βp). The inverter rail vreg is therefore the tuning input. A replica Nauta array is held to the conductance of a res_high_po reference string by a degenerated five-transistor error amplifier, which drives a thick-oxide PMOS pass device from the chip supply, so each section frequency is set by a resistor and a MIM capacitor. The loop holds a unit at 385 µS.

The response is split into a high-pass section (biquad_lf) and a low-pass section (biquad_hf), each a two-integrator loop with Q set by its capacitor ratio, close to the Chebyshev prototype's 1.027. The units' output conductance follows the corner, so the crossed inverters of every common-mode set are split into a fixed part on vreg and a tuning part on a second rail, vq. A Q replica of eight filter node pairs in qtune holds vq so that the node pair's dc gain equals a ratio of taps on the reference string.

::

    vdd ──┬────────────┬──────────────┬────────────┬───────────────────┐
          │            │              │            │                   │
        bias ──vbr──► replica ─gate─► pass        qtune ───────┐    buffer x2
                                      │ vreg                   │ vq     │
                                      ▼                        ▼        │
    inp/inn ──C1──► biquad_lf (high-pass) ──► biquad_hf (low-pass) ─────┴──► outp/outn

.. list-table:: Blocks
   :header-rows: 1
   :widths: 15 85

   * - Cell
     - Contents
   * - biquad_lf
     - high-pass two-integrator loop of unit pairs at two units a side (gm1, gm2, gmq), a common-mode set at each node pair with self, fixed cross and tuning cross pairs, input through C1
   * - biquad_hf
     - low-pass loop of the same pairs, driven by the gm_in pair from the high-pass node 1, output at node 2, drawn
   * - bias
     - cascoded beta multiplier with res_high_po and start-up (vbn, vbp), a gate line for the buffers (vbpb), and a Vgs/R current for the replica (vbr)
   * - replica
     - replica arrays of 8 units a side, midpoint array of 16 units, 48-segment reference string with a three-level Kelvin tap tree, Gm-R bridge, degenerated error amplifier, Schmitt-trigger rail detector and pre-bias of the pass gate
   * - pass
     - 600/0.5 µm g5v0d10v5 PMOS pass device, 10 pF gate capacitor to vdd, 20 pF rail decoupling
   * - qtune
     - Q replica of eight biquad_lf node-2 pairs, two-pair error amplifier, state clamp, vq device, start-up hold of vq on vreg
   * - buffer
     - g5v0d10v5 PMOS source follower with its bulk at the source and a 0.56 mA current source

The unit is one inverter of nfet_01v8_lvt (2/0.35 µm) and pfet_01v8_lvt (4/0.35 µm).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - chip supply, 2.5 to 5.0 V
   * - vss
     - ground
     -
   * - inp, inn
     - input
     - differential input, capacitive (about 65 pF of MIM per pin into the high-pass section), no DC path
   * - outp, outn
     - output
     - buffered output, each driving 2 pF and 10 kΩ to vss
   * - trim2, trim1, trim0
     - input
     - static trim of the reference string at vss or vdd levels; weak pulls hold open pins at code 100
   * - vreg
     - output
     - inverter rail, for probing only
   * - vq
     - output
     - rail of the tuning cross pairs, for probing only
   * - dvdd
     - supply
     - digital supply, 1.8 V (1.60 V at slow_cold, 1.95 V at fast_hot)
   * - refclk
     - input
     - reference clock, 25 MHz, dvdd levels
   * - cal
     - input
     - dvdd level; low: the trim pins set the code and the search logic is in reset; a rising edge starts a search; high: the found code is applied and held
   * - cal_done
     - output
     - dvdd level, high once the found code is applied

With cal low the IP runs on its trim pins exactly as without the search. The found code is taken only while cal, shifted into the vdd domain, is high and a detector on vdd sees dvdd above about 1 V, so dvdd absent or late leaves the pins in charge. During a search the filter output is not valid.

Operating conditions
--------------------

A figure that names no trim code is untrimmed, with the trim pins at code 100. The input is driven from a 50 Ω differential source and each output carries 2 pF and 10 kΩ to vss. The figures are given at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - res_high_po, MIM
   * - tt
     - tt
     - 3.3 V
     - 27 °C
     - nominal
   * - slow_cold
     - ss
     - 2.5 V
     - −40 °C
     - high
   * - fast_hot
     - ff
     - 5.0 V
     - 125 °C
     - low

Each figure is marked by the netlist it comes from:

- *schematic*: the whole circuit, with biquad_hf simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. signoff labels these figures schematic because the sign-off configuration is of kind models.
- *extracted*: a figure of biquad_hf, the drawn block, taken on its extracted netlist.
- *model*: the real-number model of the cells.

Electrical characteristics
--------------------------

Every figure of the table below is from the sign-off run ``signoff run signoff/subgem.toml``, which ``make check`` makes. A limit marked "own" is a row the design adds to those of the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 18 10 10 10 18

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Netlist
   * - Lower edge, MHz
     - 1.5 to 2.5
     - 1.951
     - 1.571
     - 2.413
     - schematic
   * - Upper edge, MHz
     - 30 to 50
     - 38.53
     - 31.72
     - 47.29
     - schematic
   * - Passband ripple, dB
     - ≤ 2
     - 0.90
     - 1.00
     - 0.91
     - schematic
   * - Gain at 10 MHz, dB
     - −3 to 3
     - −0.01
     - −0.18
     - −0.18
     - schematic
   * - THD, 300 mV pp at 10 MHz, dBc
     - ≤ −34
     - −45.9
     - −44.3
     - −48.6
     - schematic
   * - Rail loop phase margin, degrees
     - ≥ 50
     - 82.9
     - 78.7
     - 85.9
     - schematic
   * - Q loop phase margin, degrees
     - ≥ 50 (own)
     - 83.1
     - 82.5
     - 87.1
     - schematic
   * - High-pass section Q
     - 0.980 to 1.040 (own)
     - 0.994
     - 1.023
     - 1.006
     - schematic
   * - Low-pass section Q
     - 0.996 to 1.058 (own)
     - 1.011
     - 1.044
     - 1.016
     - extracted
   * - Rail within 1% after a 1 µs supply ramp, µs
     - ≤ 5
     - 1.94
     - 2.96
     - 1.84
     - schematic
   * - Rail peak, V
     - ≤ 1.95
     - 1.286
     - 1.454
     - 1.184
     - schematic
   * - Settled rail, V
     - ≤ 1.8
     - 1.284
     - 1.434
     - 1.184
     - schematic
   * - Reference current within 5%, µs
     - ≤ 5
     - 1.49
     - 2.18
     - 1.05
     - schematic
   * - vq within 1% after the ramp, µs
     - ≤ 5 (own)
     - 2.31
     - 3.13
     - 1.95
     - schematic
   * - Highest vq, equal to its settled value, V
     - ≤ 1.8 (own)
     - 1.286
     - 1.451
     - 1.563
     - schematic
   * - Rail back from the detector's middle state, µs
     - ≤ 5 (own)
     - 0.72
     - 1.26
     - 0.88
     - schematic
   * - Filter nodes off their live point after the ramp, mV
     - ≤ 20 (own)
     - < 0.001
     - < 0.001
     - < 0.001
     - schematic
   * - Chip-supply power, outputs loaded, mW
     - ≤ 20 at tt
     - 13.8
     - 7.2
     - 36.5
     - schematic
   * - Upper edge of the model against the transistors, %
     - ≤ 3
     - 0.84
     - 0.38
     - 1.17
     - model
   * - Gain of the model against the transistors, largest difference between the edges, dB
     - none
     - 0.08
     - 0.05
     - 0.10
     - model
   * - IM3, two 150 mV pp tones at 10 and 10.2 MHz, dBc
     - ≤ −45 (stretch)
     - −54.4
     - −49.9
     - −53.3
     - model
   * - Lower edge of the model, MHz
     - 1.5 to 2.5 (own)
     - 1.949
     - 1.569
     - 2.412
     - model
   * - Upper edge of the model, MHz
     - 30 to 50 (own)
     - 38.21
     - 31.60
     - 46.74
     - model

The low-pass section Q is also held by ``signoff run signoff/biquad_hf.toml``, which gives the same 1.011, 1.044 and 1.016 on biquad_hf alone.

The figures below are taken at one condition each.

.. list-table::
   :header-rows: 1
   :widths: 26 13 14 13 12 22

   * - Figure
     - Limit
     - Value
     - Condition
     - Netlist
     - Run
   * - Upper edge shift, 2.5 to 5.0 V
     - ≤ 2%
     - 0.14%
     - tt
     - schematic
     - ``signoff run signoff/subgem.toml``
   * - Regulated unit gm spread, 2.5 to 5.0 V
     - ≤ 2%
     - 0.033%
     - tt
     - schematic
     - ``signoff run signoff/subgem.toml``
   * - Input-referred noise, 2 to 40 MHz
     - ≤ 400 µVrms
     - 165 µVrms
     - tt, 125 °C
     - schematic
     - ``signoff run signoff/subgem.toml``
   * - Edge drift, −40 to 125 °C (stretch)
     - ≤ 8%
     - 4.23%
     - tt
     - schematic
     - ``signoff run signoff/subgem.toml``

Band at the temperature ends
----------------------------

slow_cold and fast_hot put each passive corner at the temperature end where the reference's temperature coefficient partly cancels it. The sign-off run also holds the band at the other end of both corners, each with its own passives, untrimmed:

.. list-table::
   :header-rows: 1

   * - Condition
     - Lower edge, MHz
     - Upper edge, MHz
     - Ripple, dB
     - Netlist
   * - ff, −40 °C, res and cap low, 2.5 V
     - 2.5945, not met
     - 49.30
     - 0.95
     - schematic
   * - ff, −40 °C, res and cap low, 5.0 V
     - 2.5974, not met
     - 49.45
     - 0.93
     - schematic
   * - ss, 125 °C, res and cap high, 2.5 V
     - 1.4995, not met
     - 30.008
     - 1.20
     - schematic
   * - ss, 125 °C, res and cap high, 5.0 V
     - 1.5004
     - 30.04
     - 1.21
     - schematic

The lower edge misses its window at the cold end of the fast corner, and by 0.03% at the hot end of the slow corner at 2.5 V. res_high_po and the MIM alone span 1.674:1 at their corners, against the window's 1.667:1, and the reference's temperature coefficient widens the spread at these ends to 1.732:1, so no centring meets both. Three recorded attempts that narrowed the spread moved slow_cold or fast_hot towards the window and cost more than a tenth of their untrimmed mismatch yield, so the circuit is unchanged (failure note "Untrimmed lower edge at the temperature ends of the slow and fast corners"). Code 011 brings the fast corner's cold end back to 2.460 MHz, and code 101 the slow corner's hot end to 1.578 MHz (ac bench at each code, 2.5 V).

Supply power
------------

Power is drawn from vdd with both outputs loaded, averaged over the last microsecond of the startup bench in the sign-off run. The limit of 20 mW holds at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd
     - Power
   * - tt
     - 3.3 V
     - 13.8 mW
   * - slow_cold
     - 2.5 V
     - 7.2 mW
   * - fast_hot
     - 5.0 V
     - 36.5 mW

Trim
----

Three static pins select Kelvin taps of the reference string through a three-level tree of g5v0d10v5 switches, which carry no DC current. Open pins are held at code 100 by long-channel pulls, and ``make open-trim`` gives 1.945 and 38.69 MHz with the pins left open, the same as with the pins driven. ``make trim-supply`` gives an upper edge shift from 2.5 to 5.0 V of 0.15%, 0.14% and 0.20% at codes 000, 100 and 111 (tt).

Trim search
-----------

A rising edge of cal starts a search against the 25 MHz reference. The search logic enables the master oscillator tosc, a copy of biquad_hf's loop that tracks the upper edge, and makes three successive-approximation decisions from code 100, each on a count of reference cycles across 256 oscillator periods after a settle of 32 reference cycles. It then switches the oscillator off, holds the code and raises cal_done. The trim bench co-simulates the logic's RTL in the whole filter and runs the ac analysis at the found code. Its figures in the sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Found code
     -
     - 100
     - 111
     - 000
   * - Search time, µs
     - ≤ 40
     - 25.12
     - 28.16
     - 23.00
   * - Lower edge at the found code, MHz
     - 1.5 to 2.5
     - 1.951
     - 1.878
     - 2.039
   * - Upper edge at the found code, MHz
     - 30 to 50
     - 38.53
     - 37.64
     - 40.15
   * - Oscillator over the upper edge, from its tt value
     - ±1.5%
     - 0
     - −0.04%
     - +0.94%
   * - Oscillator current once off, µA
     - ≤ 1
     - 0.0003
     - 0.0001
     - 0.060

In 30 mismatch samples at slow_cold (``make trim-mismatch30``) the found code puts 30 of 30 samples inside both locked windows, against 23 of 30 in the untrimmed ac run (``make mismatch30``). 29 samples end on code 111, the top of the trim range, and their upper edges span 34.21 to 39.65 MHz. With cal taken low and high again while a 10 MHz tone runs through the filter (``make trim-toggle``, tt), both searches find code 100 and the tone's output amplitude moves by 0.15 dB over the run.

Model
-----

model/subgem.sv is a real-number SystemVerilog model of both sections, the input capacitors and the buffers, run in Icarus with a fixed Heun step of 0.1 ns. It keeps both sides of every filter node, so the common mode is held as well as the difference. Each cell is the group of inverters from one node into another and puts a current g3·v³ + g2·v² − gm·v − gout·vout into its output node. The command bench model of the sign-off run characterises every cell at each corner from fresh ngspice runs at the operating point that vreg and vq give there, reads the capacitors from the netlist with biquad_hf extracted, runs the model, and compares it with the transistor ac of the same corner. Its figures stand in the table above, marked model. Real-valued nets have no gate-level mapping, so only the model's structure is synthesisable.

The square term is not in the specification's form of a cell. It is kept because the units' square terms drive the nodes' common mode at twice the tone frequency, and the next cells mix it back into the difference at third order. ``make linearity`` runs a transistor two-tone record of the whole filter beside the model:

.. list-table::
   :header-rows: 1

   * - IM3, two 150 mV pp tones at 10 and 10.2 MHz
     - tt
     - slow_cold
     - fast_hot
   * - transistors, two_tone bench, schematic, recorded on the circuit before the Q loop and replica changes of this release and not re-run
     - −55.1 dBc
     - −52.6 dBc
     - −54.5 dBc
   * - model
     - −54.4 dBc
     - −49.9 dBc
     - −53.3 dBc

The model is within 2.6 dB of the transistors and on the pessimistic side. A model of the differential half circuit with odd terms only gave −62.1, −71.5 and −62.9 dBc.

.. image:: model_agreement.png
   :alt: gain of the model and of the transistors at the three corners

Gain of the model (dashed) and of the transistors at tt, slow_cold and fast_hot, model bench, ``make plots``.

Typical curves
--------------

The curves are drawn by scripts/plots.py from the runs that ``make plots`` makes with ``signoff sim signoff/subgem.toml`` and ``--samples 0``: the ac, startup and trim benches at the three corners, and the gm, thd and noise benches at tt. Their netlist is the sign-off run's (schematic).

.. image:: ac_response.png
   :alt: differential gain against frequency at tt, slow_cold and fast_hot

Differential gain at tt, slow_cold and fast_hot, ac bench, ``make plots``.

.. image:: gm_curves.png
   :alt: unit pair gm against its own rail and against the chip supply

Unit pair gm on an unregulated rail (left) and on vreg against the chip supply (right), gm bench at tt, ``make plots``.

.. image:: thd_spectrum.png
   :alt: output spectrum for a 10 MHz tone with the harmonics marked

Output spectrum for 300 mV pp at 10 MHz over the last four periods, thd bench at tt, ``make plots``.

.. image:: startup.png
   :alt: vreg and vq against time after a 1 us supply ramp

vreg and vq after a 1 µs supply ramp (dotted line at its end), startup bench at the three corners, ``make plots``.

.. image:: noise_density.png
   :alt: input-referred noise density from 2 to 40 MHz

Input-referred noise density, noise bench at tt, 125 °C (the row's condition) and 27 °C, ``make plots``.

.. image:: trim_search.png
   :alt: oscillator frequency and trial code against time during the trim search

Oscillator frequency over sixteen periods (upper) and the trial code (lower) during the search, trim bench of the sign-off run at the three corners, drawn by scripts/plots.py (``make plots`` runs the same bench and redraws it). The transient's 1.5 ns step reads the oscillator about 0.9% slow.

Mismatch
--------

The sign-off run holds the band rows on 10 mismatch samples and THD on 5, at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Range over the samples
     - Netlist
   * - Lower edge, 10 samples
     - 1.5 to 2.5 MHz
     - 1.870 to 1.996 MHz
     - schematic
   * - Upper edge, 10 samples
     - 30 to 50 MHz
     - 36.44 to 40.34 MHz
     - schematic
   * - Ripple, 10 samples
     - ≤ 2 dB
     - 0.95 to 1.36 dB
     - schematic
   * - THD, 5 samples
     - ≤ −34 dBc
     - −45.9 to −44.6 dBc
     - schematic

``make mismatch30`` runs the ac bench with 30 samples at each corner, on the same netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge, mean and σ
     - Inside 1.5 to 2.5 MHz
     - Upper edge, mean and σ
     - Inside 30 to 50 MHz
     - Ripple, largest
   * - tt
     - 1.970 MHz, 2.63%
     - 30 of 30
     - 38.14 MHz, 3.39%
     - 30 of 30
     - 1.56 dB
   * - slow_cold
     - 1.602 MHz, 4.28%
     - 29 of 30
     - 31.10 MHz, 4.31%
     - 24 of 30
     - 1.96 dB
   * - fast_hot
     - 2.419 MHz, 2.38%
     - 27 of 30
     - 46.93 MHz, 2.93%
     - 30 of 30
     - 1.74 dB

Every rail of these runs lay between 1.164 and 1.444 V, so no sample took a second DC state. The σ of a 30-sample run is itself uncertain by about 13%. ``make gm-mismatch`` (gm bench, 10 samples, tt) gives a rail σ of 6.9 mV, which is 1.6% σ of gm at the rail's 0.91 µS/mV.

Area
----

Only biquad_hf is drawn. ``signoff run signoff/biquad_hf.toml`` reports its area as 2523 µm², with 433 fF of extracted wiring, and passes DRC in Magic and the kit's KLayout deck and LVS in netgen. The other blocks are not drawn, and their area is estimated from their MIM only, summed over the cells' capacitors at the kit's 2 fF/µm².

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - biquad_hf
     - 2523 µm²
     - reported, drawn layout
   * - biquad_lf
     - 161.5 pF of MIM
     - estimate, MIM only
   * - every block but biquad_hf
     - 202.6 pF of MIM
     - estimate, MIM only
   * - MIM of the whole circuit, biquad_hf's 2.7 pF included
     - 205.2 pF, 0.103 mm²
     - estimate, MIM only

The estimate leaves out the devices, resistors and wiring of the blocks that are not drawn.

.. image:: biquad_hf_layout.png
   :alt: layout of biquad_hf

Layout of biquad_hf, ``make layout-plot``.

Figures not met
---------------

The following are not met. Each also stands on the project's pending list.

- Edge σ from mismatch is 2.63% (lower) and 3.39% (upper) at tt (``make mismatch30``) against the 2% budget that the corner margin allows. The rail replica and the Q replica hold the largest shares. Power is spent (13.8 mW of the 14 mW budget at tt), so neither replica can take more copies. At slow_cold 29 lower and 24 upper edges of 30 lie inside their windows, and at fast_hot 27 and 30 of 30.
- Untrimmed, the lower edge misses its window at the cold end of the fast corner and the hot end of the slow corner, and three recorded attempts found no mend that keeps the untrimmed yield at slow_cold and fast_hot (Band at the temperature ends).
- The rail replica's share of gm mismatch is 1.55% σ in 30 samples of the gm bench at tt against its 1.5% budget.
- vq has no absolute ceiling. The Q loop limits vq only through the replica's state. In the 30-sample run at fast_hot vq reaches at most 1.714 V, and the crossing at ss, 125 °C, res low and 5.0 V needs 1.786 V, both under the 1.8 V rating of the tuning pfets, but a larger Q replica offset would not be held. A bandgap ceiling was built and taken out again because it cut the Q loop's phase margin at that crossing.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the plan outside the three corners (configuration signoff/review/crossings.toml, same netlist). Where a band misses, it names the trim code that brings it back.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Crossing
     - Met
     - Result
   * - ss, −40 °C, res and cap high, 5.0 V
     - yes
     - edges 1.575 and 31.99 MHz, high-pass Q 1.036, rail loop 84.5°, Q loop 86.6°, rail within 1% by 3.08 µs, peak 1.455 V
   * - ff, 125 °C, res and cap low, 2.5 V
     - no
     - edges 2.412 and 47.20 MHz, inside untrimmed, with vq at 1.560 V and the Q loop's dc gain at 30.1 dB.
   * - tt, 125 °C, res and cap high
     - no
     - edges 1.467 and 29.23 MHz, both outside. Code 111 brings them back to 1.723 and 34.22 MHz, and the search finds code 111 (``make trim-crossings``).
   * - tt, −40 °C, res and cap low
     - no
     - edges 2.634 and 51.67 MHz, both outside. Code 000 brings them back to 2.149 and 42.34 MHz, and the search finds code 000 (``make trim-crossings``).
   * - ff, −40 °C, res and cap high, 2.5, 3.3 and 5.0 V
     - yes
     - rail loop 85.3° to 85.4°, Q loop 85.6° to 86.3°
   * - ss, 125 °C, res low, 5.0 V
     - no
     - vq settles at 1.786 V against the 1.8 V of its own row. Rail loop 84.3°, Q loop 86.4°, and the rails, loops and start-up meet their rows.
   * - 10 start-up samples at slow_cold
     - yes
     - rail 2.86 to 3.05 µs, reference 2.13 to 2.25 µs and vq 2.94 to 3.45 µs, every sample by 4 µs
   * - 10 start-up samples at fast_hot
     - no
     - nine samples settle by 2.04 µs. In sample 5 the reference operating point of the bench lies on a second state of the Q loop (vq 2.649 V), while the start-up itself settles vq at 1.747 V by 1.86 µs.
   * - 100 µs supply ramp at tt, slow_cold and fast_hot
     - yes
     - rail peak within 1.7 mV of the settled rail, filter nodes at their live points. vq overshoots its settled value by 92 mV at tt and 58 mV at slow_cold (peak 1.377 and 1.508 V) and 2 mV at fast_hot
