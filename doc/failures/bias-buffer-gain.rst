Buffer gain short at 10 MHz
===========================

With a 100 um follower the buffer gain at 10 MHz was 0.887, under the 0.9 needed. The follower ran in strong inversion at 0.22 mA and its transconductance against the 10 kohm and 2 pF load was too low. A 250 um follower raises the gain to 0.915 at tt, with the input capacitance at 70 fF.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
