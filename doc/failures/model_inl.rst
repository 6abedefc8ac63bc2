Model INL at N = 1024 above its stretch row
===========================================

``make inl`` reads 3.01 LSB at typical, 3.61 at slow, 2.98 at fast and 3.44 at cold against the stretch row of 2 LSB (doc/model_inl.rst). The row gates nothing, and no circuit change has been tried for it.

Cause
-----

The count is linear in the signal follower's source swing X_S, because the reference follower's level stays fixed through the conversion. The follower's source follows its gate with a gain of 1 / (1 + gamma / (2 sqrt(2 phi_F + V_SB))), and its bulk sits at VSS. With the fitted gamma of 0.60 V^0.5 and 2 phi_F of 0.8 V, that gain rises from 0.79 to 0.83 over the source range, so the source bows away from a straight line in the gate voltage. Over the top 0.8 V of gate range that bow is 3.1 mV gate-referred at most, 3.2 LSB at N = 1024, which is what the model reports (hand calculation from the fitted parameters, typical). The transistor sweep at N = 128 shows the same bow within its quantization (14, 40, 65, 90, 116 against an end-point line through 14 and 116).

Fix
---

None yet. A follower whose bulk follows its source, or a reference that carries the same curvature, would remove it. Neither is in the plan, so the figure stays printed as a stretch miss.
