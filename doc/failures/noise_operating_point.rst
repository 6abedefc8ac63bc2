Noise deck without a DC operating point
=======================================

The noise deck held follower A in PH1 and left follower B idle with PH1B and PH2 both low. The SC capacitor of B then floated, ngspice found no DC operating point (gmin and source stepping both failed), and the .noise analysis ran at the operating point of its transient fallback, which signoff notes. The figure, 0.050 LSB, was therefore not taken at a true operating point (CI at commit cf29e82, noise deck log).

Cause
-----

A capacitor with no DC path on either side has no defined voltage.

Fix
---

Follower B is clocked in PH1 as well, so that its capacitor sits on its source. The deck now finds its operating point directly and reads 0.050 LSB again (CI at commit 015bf63).
