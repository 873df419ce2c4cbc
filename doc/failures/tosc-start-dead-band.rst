Trim oscillator start through the control's dead band
======================================================

With the cross pair's tail set by an nmos converter, the control had to rise about 0.5 V from its reset at zero before the pair drew any current. After enable the detector outputs started from their held levels and the amplifier first drove the control to 0.18 V, so the kick decayed for about 0.3 us before the oscillation grew. At tt the swing then overshot to 60 mV, and it came within 5% of its final value 0.61 to 1.17 us after enable, depending on the amplifier's current and the integrating capacitor.

The converter is now a pmos with a source resistor from the switched dvdd rail. A control at zero gives the largest tail, so the loop starts at full growth, and the amplifier only has to raise the control as the swing reaches its target. The swing came within 5% of its final value 0.33 us after enable at tt, 0.43 us at slow_cold and 0.41 us at fast_hot with ideal rails. In the whole filter the start time is set by the recovery of vreg and vq from the oscillator's load instead (see the design review's figures of the tosc bench).

The figures above are from decks used during design that drive tosc alone from ideal rails at the corner's operating point of the whole filter. They are not kept in the project.
