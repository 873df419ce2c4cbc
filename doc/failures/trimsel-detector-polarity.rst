dvdd detector of the code selection read backwards
==================================================

The first trimsel took its clamp signal dvdd_bad from one inverter after the detector node. That node is pulled up by the vbp source and pulled down by the device whose gate is dvdd, so it is high when dvdd is absent, and one inversion gave dvdd_bad low exactly then. The trimsel bench (`signoff sim signoff/subgem.toml trimsel --corner tt,slow_cold,fast_hot --samples 0`) showed the trim line at vdd with dvdd at 0 V, the found code taken with no logic supply, and the threshold measured as 0 V. A second inverter now gives dvdd_bad in phase with the detector node. The same run then holds the line under 0.4 µV with dvdd at 0 V and the shifter latches started high, and takes the found code at 0.937, 1.019 and 0.855 V of dvdd at tt, slow_cold and fast_hot.
