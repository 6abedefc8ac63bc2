Pair bench and conversion saw different follower pairs
======================================================

The first test-mode runs against the follower-pair DC bench missed: eight seeds at typical read errors up to 1.60 count and one sign error (``signoff sim signoff/column.toml testmode --corner typ --samples 8 --seed 3``, schematic, commit cb6acc1). After the first fix below, the errors fell to 0.93 count at most, but the estimate still did not follow the pair offset (commit a5e59d8).

Cause
-----

- The sink exchange of the pair deck did not hold. Its CH and CH_HB sources were PWL sources with ``r=0``, copied from the conversion deck, so they started over right after the exchange and both charge windows ran in the same sink state. The two windows then carried the full sink mismatch, about 10 nA, into the offset.
- The two decks drew different mismatch. The kit draws each device's mismatch when its instance is expanded, in netlist order, from the seed of the run. The conversion expanded the bias generator, the pixel line and the hold stage before the pair, and the pair deck did not, so follower A had a threshold shift of -1.35 mV in one run and +2.03 mV in the other (seed 30001, printed from both decks).

Fix
---

The sink sources of the pair deck are plain PWL sources. The follower pair is the first instance of pigsac_column, and the column the first instance of the conversion deck, and the pair the first instance of the pair deck, so both runs of a seed draw the same values for every device of vi_pair (checked on the printed threshold shifts). Eight seeds then held with errors of 0.12 to 0.37 count (commit ed7652d, extracted swap, vi_pair and comparator), and the 80 samples of CI at commit 0181623 held with 0.49 count at most.
