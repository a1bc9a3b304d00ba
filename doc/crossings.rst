Corner crossings and long runs
==============================

Corner crossings
----------------

CI judges every row at tt, slow and fast. ``make crossings`` runs the short bench of each block once, outside CI, at four more corners where the specification's ranges cross. They are defined in ``sweeps/crossings.toml``, which adds them to the configuration of the converter, so each row is judged there as at its own corners.

====================  =======  ======  =====  ===========  ===========
Crossing              Process  Supply  Temp   Resistors    Capacitors
====================  =======  ======  =====  ===========  ===========
slow_cold             ss       1.62 V  -40 C  typical      typical
fast_hot_low_supply   ff       1.62 V  85 C   low          low
fast_passives_high    ff       1.98 V  85 C   high         high
slow_passives_low     ss       1.62 V  -40 C  low          low
====================  =======  ======  =====  ===========  ===========

The table gives the run of ``make -j3 crossings`` at commit 145eb08, with the capacitor array extracted and the other cells on the schematic. The comparator and comparator_noise benches run at -40 C and 85 C at every crossing, and the worse figure is given. Every row held at every crossing, so no block was mended and nothing was added to the pending list.

==========================================  ==========  ===================  ==================  =================
Figure (row, limit)                         slow_cold   fast_hot_low_supply  fast_passives_high  slow_passives_low
==========================================  ==========  ===================  ==================  =================
preamp gain (preamp_gain, 8 to 15)          11.33       8.31                 9.01                11.28
tail Vsd (preamp_tail_headroom, 0.15 V)     0.276 V     0.598 V              0.920 V             0.269 V
tail current (preamp_tail_current, 45.3)    76.8 uA     86.1 uA              64.1 uA             90.0 uA
preamp and bias supply (120 uA)             93.6 uA     104.3 uA             77.8 uA             109.6 uA
bias loop phase margin (45 deg)             67.0        74.3                 72.2                68.4
bias start-up share (0.99 to 1.01)          1.000       1.000                1.000               1.000
resolve time (comparator_resolve, 31 ns)    5.10 ns     2.41 ns              1.18 ns             4.76 ns
input noise (comparator_noise, 0.4 mV)      0.234 mV    0.238 mV             0.254 mV            0.237 mV
switch time constant (0.5 ns)               0.349 ns    0.149 ns             0.104 ns            0.304 ns
sampling distortion (-65 dBc)               -66.9 dBc   -69.3 dBc            -69.6 dBc           -67.7 dBc
VIN lowest after sampling (-0.1 V)          0.032 V     0.033 V              0.015 V             0.032 V
VIN highest after sampling (1.3 V)          1.145 V     1.154 V              1.152 V             1.145 V
TOP lowest (top_swing_low, 0 V)             0.153 V     0.187 V              0.150 V             0.171 V
TOP highest (top_swing_high, 1.22 V)        1.062 V     1.062 V              1.096 V             1.047 V
unit sigma, worst of 3 draws (0.36%)        0.298%      0.316%               0.281%              0.316%
==========================================  ==========  ===================  ==================  =================

The input noise at fast_passives_high, 85 C (0.254 mV) is just above the plan's noise budget of 0.25 mV, though well within the specification's 0.4 mV. The low preamp gain at fast and low supply (8.31) is the closest to its window.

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
