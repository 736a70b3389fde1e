Stress bench on the extracted core
==================================

The figures here come from the stress bench in ``signoff run signoff/navec.toml`` in a fresh clone of
commit 64a7f99 on 2026-12-23, with the drawn core's merged netlist.

What failed
-----------

Once every row ran on the drawn core, the stress bench stopped after it had printed its restart
margin, and rows stress, stress_restart and m2_restart had no figure. The bench picked the cascode
by its schematic name, ``xpa.xcore.xm2``. The extracted netlist numbers its devices (M2's fingers are
X1 and X151), so the pick was empty.

Fix
---

The bench now takes as the cascode every thick-oxide n-channel device in the core, which is M2 in
the schematic and its merged fingers in the extracted netlist, and fails with a message if it finds
none. Read from the logged peaks of the same runs, M2 keeps 1.91 V of margin at tt and at least that
at every other corner (2.18 V at ss_hot, 1.94 V at ss_cold, 2.03 V at ff_hot, 2.73 V at ff_cold).
