Trim oscillator amplitude loop without authority
================================================

The first amplitude control of tosc set the tail of a cross-coupled nmos pair on node 1 from a control voltage through an nmos with a source resistor, and its dc current came back to the nodes from a pmos mirror on vreg. At tt the oscillation died within 0.5 us of enable. An ac sweep of node 1's differential conductance at the loop's resonance, with the control forced, gave +187 uS at 0.5 V and still +64 uS at 1.8 V. The mirror's diode on vreg left the converter's source resistor about 0.55 V, so the tail stopped near 16 uA whatever the control did. The converter's resistor was cut to about 19 kohm, which moved the conductance from +9 uS at 0.5 V to -186 uS at 1.8 V, and a quarter-unit self pair on each node gives the control a damped loop to work against.

The amplifier of the same loop had a pmos input pair, so its output could not rise above the pair's common source, about 1.03 V at tt, and the control never reached the converter's threshold. Its replacement, an nmos pair with a 2/1 um lvt pmos mirror, drew its diode down to 0.52 V at 7.5 uA, which left the input pair without drain voltage. Forced to 1.0 V, its output gave -2.8 to -0.07 uA over -20 to +20 mV of input, an offset of tens of millivolts. The mirror is now 16/2 um, and with the same test the output current crosses zero within 0.6 mV of balance.

The figures above are from decks used during design that drive tosc alone from ideal rails at the corner's operating point of the whole filter. They are not kept in the project.
