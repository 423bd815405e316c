Test reading fails at ss_cold
=============================

What was seen
-------------

test_read at ss_cold, mismatch sample 1, chose units 5 and 13, whose DC currents differ by 0.097 LSB, and
read counts 48 and 192 from SDO: a reading of 2.25 LSB. At tt the same sample's units read counts 59 and 64
against a DC difference of 0.085 LSB (error 0.0064 LSB), and at nominal tt both units read 67. ``signoff sim
signoff/mitcas.toml test_read --corner ss_cold --samples 2``. Peak VINT was 0.92 V, well inside the integrator's
range.

Cause
-----

A scratch run of one conversion at ss_cold (the same deck with VINT, CMP, IRST, TSUM and SDO saved) shows the
analog path working: VINT integrates from 0.418 V to 0.702 V over the 64 clocks and returns to VCM about
51 clocks into de-integration, and CMP falls where it should. The serial output is at fault: SDO rises from 10 to
90 % in 66 ns at ss_cold, because the kit buffer on the logic's output drives the testbench's 5 pF load at
DVDD 1.6 V and -40 C, so a bit has not settled at the rising edge 25 ns after its launch and the tester reads
the wrong bits. At tt and ff_hot the edge is fast enough.

Fix
---

SDO now leaves the logic through a sky130_fd_sc_hd__buf_16 in both logic views, picked from the kit's
ss_n40C_1v60 Liberty table (9.7 ns from 20 to 80 % into 5 pF, against 16 ns for a buf_8). The testbench keeps
its 5 pF, which stands for the input of a pad driver or of the microcontroller's test logic with its route.
In the test_read runs at ss_cold (``signoff sim signoff/mitcas.toml test_read --corner tt,ss_cold,ff_hot
--samples 2 -j 2``, 2026-12-20, with trtol 7) SDO rises from 10 to 90 % in 9.0 ns and falls in 2.5 ns, every bit is within
10 % of its level 10.4 ns after the falling clock edge, and the tester's sampling edge follows 14.8 ns later.
Sample 1 reads counts 55 and 60 for units 5 and 13 (read error 0.0182 LSB) and sample 2 counts 68 and 78
for units 1 and 13 (0.0092 LSB), both within the specification's 0.03 LSB.
