Startup bench operating point on a high vq state under mismatch
===============================================================

In 10 start-up samples at fast_hot, sample 5 gave vq_settle_us of 1000 and node_error_mv of 196, while the other nine settled vq by 1.86 to 2.04 us. The transient of that sample is clean: vq settles at 1.747 V by 1.86 us and every node holds from there to the end of the record. The operating point that the bench takes as its reference is not the live point. It has vq at 2.649 V with the vq device's gate at 3.09 V (3.78 V after the transient), and the filter nodes sit up to 196 mV above their values in the transient. The plain operating point has therefore found a second DC state of the Q loop for this mismatch draw, which the supply ramp does not reach.

The state does not come from the buffers' gate line. With the same draw, the buffers put back on vbp, the vbpb branch switched off and xkp at 20 um, the operating point is again at vq 2.649 V. The draw itself is new, because bias gained four devices and every later instance takes a different mismatch value. The same 10-sample run of the circuit without vbpb settles every sample (vq by 1.96 to 2.17 us), with other draws.

The ac bench also starts from a plain operating point, so a draw like this one may be simulated in the high vq state there too. Steering the operating point to the live point, or a Q loop that has no second state, is still needed.

The figures above are from ``signoff sim signoff/review/crossings.toml startup --corner fast_hot --samples 10 -j 2``, the same command with the circuit before the gate line, and copies of the deck of sample 5 with the Q loop nodes saved, run with the same .spiceinit. The copies are not kept in the project.
