Corner crossings and long runs
==============================

Comparator offset, 90 samples
-----------------------------

The comparator offset that CI judges comes from 30 fixed-seed mismatch samples at each corner, and a 30-sample sigma can read up to about 1.3 times low. ``make offset90`` runs the comparator_offset bench with 90 fixed-seed samples at tt, slow and fast and prints the statistics of each corner. It is run outside CI. Each sample searches the TOP level at which the decision flips and refers it to the converter input with the planned attenuation of 0.83.

The table gives the run of ``make offset90`` on the schematic at commit 08003cb, which took 860 s with two simulations at a time (``OFFSET_JOBS=2``). Sigma is the sample standard deviation. The comparator_offset_window row holds the mean plus or minus 3 sigma within 4.6 mV, which is 15 calibration steps at the input for the 12 Cu bridge and keeps the base code within 1..31.

======  =======  =========  ==========  ============  ===================
Corner  Samples  Mean (mV)  Sigma (mV)  3 sigma (mV)  Mean + 3 sigma (mV)
======  =======  =========  ==========  ============  ===================
tt      90       +0.022     1.024       3.071         3.094
slow    90       +0.018     1.005       3.014         3.032
fast    90       +0.261     1.154       3.463         3.724
======  =======  =========  ==========  ============  ===================

Every corner is within 4.6 mV. The fast corner has the largest spread, because the preamp gain is lowest there (8.9 in preamp_bias) and refers more of the latch offset to the input. The stretch row comparator_offset (3.5 mV, judged at tt alone) is met at tt with 90 samples as well.
