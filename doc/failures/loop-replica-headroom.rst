Replica pmos out of saturation at ff, 125 C
===========================================

Found by simulation: at ff, 125 C the pmos of replica array b had Vsd - Vdsat of 4 mV, against 0.1 V required. Its input sits below vc by half the tap voltage while the unit-ratio common-mode hold kept its output at vc, and the lvt pmos threshold there is under 0.1 V. The common-mode hold inverters are now skewed (nfet 5 um, pfet 1 um) so they hold the outputs about 0.12 V under vc, which gives 0.11 to 0.12 V over the -2 to +2 % bottom-sink range.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
