Rail replica share of gm mismatch
=================================

The rail replica's mismatch moves vreg, and with it the gm of every unit. The 10-sample gm run at tt (``signoff sim signoff/subgem.toml gm --corner tt --samples 10``) gives a rail σ of 6.87 mV. At the rail's slope of 0.91 µS/mV into the unit's 385 µS this is 1.62% σ of gm, against the 1.5% line of the band budget. The same bench with ``--samples 30`` gives 7.95 mV (1.88%).

Contributors
------------

Each device group was measured on its own in a scratch copy of the run folders of the 10-sample gm run. Every device outside the group pointed at a copy of the kit's device subcircuit whose mismatch term was multiplied by zero, so the random draws of the other devices stayed in place. With every device live the copy gave back each sample's rail exactly, and with none live every sample equalled the nominal. Only the operating point was run.

.. list-table::
   :header-rows: 1

   * - Group
     - Rail σ, 10 samples
     - Share of gm
     - Parts
   * - replica unit arrays
     - 5.19 mV
     - 1.23%
     - nfets 3.45 mV, pfets 3.81 mV
   * - bridge mirrors and current sources
     - 2.98 mV
     - 0.70%
     - string top source 1.68, string bottom sink 1.51, bridge sink 0.79, vbr reference 0.48, bridge sources 0.28, vreg mirror reference 0.25 mV
   * - error amplifier
     - 1.68 mV
     - 0.40%
     - mirror load 1.74, input pair 0.37, degeneration 0.11, tail 0.01 mV
   * - common-mode hold and bridge load
     - 1.41 mV
     - 0.33%
     - nfets 0.72, pfets 1.06, load resistor 0.00 mV
   * - midpoint array
     - 1.11 mV
     - 0.26%
     -
   * - Rref string and tap switches
     - 0.76 mV
     - 0.18%
     - switches and trim logic 0.00 mV
   * - level shift
     - 0.56 mV
     - 0.13%
     -
   * - bias block
     - 0.09 mV
     - 0.02%
     -
   * - pass device, pre-bias and detector
     - 0.01 mV
     - 0.00%
     -
   * - all devices outside the rail loop
     - 0.00 mV
     - 0.00%
     -
   * - all devices
     - 6.87 mV
     - 1.62%
     - quadrature sum of the groups 6.54 mV

The unit arrays hold three quarters of the variance. Their trip-point offset enters against the tap voltage (193 mV at tt), which is the bridge current over N·gm, so it falls only with more bridge current or more units, and both cost supply current. The rest are sized by area alone.

Attempt
-------

The area-only groups were enlarged at the same W/L, and the stack widths were set so that the string currents, the tap voltage (193.16 mV) and the rail (1.2841 V) stayed at their nominal values at tt:

- string top source from one 24/3 µm device to two stacks of two 25.6/3 µm devices;
- string bottom sink from two stacks of two 5.5/2 µm devices to two stacks of four 11.4/2 µm devices;
- amplifier mirror load from 10/2 µm to 30/6 µm.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Rail σ, 10 samples
     - Share of gm
     - Rail σ, 30 samples
     - Share of gm
   * - as built
     - 6.87 mV
     - 1.62%
     - 7.95 mV
     - 1.88%
   * - larger string sources and amplifier load
     - 5.74 mV
     - 1.36%
     - 6.57 mV
     - 1.55%

The attempt met every row at tt, slow_cold and fast_hot in runs of ``signoff sim signoff/subgem.toml BENCH --corner C`` for the loop, startup, replica_op, ac, detector and gm benches. Phase margin fell from 86.2°, 84.2° and 86.8° to 82.7°, 78.5° and 85.1°, as expected from the larger capacitance of the longer mirror load. The rail settled within 1% by 2.69, 4.28 and 2.25 µs, the peak was at most 1.454 V, the replica PMOS kept Vsd − Vdsat ≥ 0.115 V at fast_hot and the amplifier inputs stayed ≥ 0.365 V below their ceiling at slow_cold. Supply power at tt stayed at 13.84 mW. The edge rows with mismatch at slow_cold missed as they do for the circuit as built (one lower and two upper edges of 10 samples outside the windows, against one and three as built).

The 10-sample figure is under the line, but the 30-sample figure is not. The larger devices are kept in the circuit, since they lower the rail σ by a sixth at no cost in supply current, and the line stays open in signoff/pending. In scratch copies of the run folders of the attempt's 30-sample gm run, the unit arrays alone give 6.04 mV (1.43%), the common-mode hold 1.74 mV, the bridge currents 1.53 mV, the midpoint array 1.20 mV, the amplifier 0.95 mV, the level shift 0.79 mV and the string 0.75 mV. The same 30-sample split of the circuit as built gives 6.01 mV for the units, 3.30 mV for the bridge currents and 2.77 mV for the amplifier, so the attempt removed most of those two groups. The 1.5% line (6.4 mV) leaves about 2.1 mV rms for every group other than the units, against 3.0 mV in the attempt, so even a further halving of every area-limited group would give about 6.2 mV (1.47%), with little margin. A clear pass needs a larger tap voltage, that is, more bridge current, and the 14 mW budget has 0.16 mW left at tt.
