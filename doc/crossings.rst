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

The table gives the run of ``make -k -j6 crossings`` with the sources of commit 8b777d8, with the capacitor array, the comparator's cells and the reset switches extracted. It took 11 min 7 s while other simulations shared the machine, and every row held at every crossing. The comparator and comparator_noise benches run at -40 C and 85 C at every crossing, and the worse figure is given.

============================================  ==========  ===================  ==================  =================
Figure (row, limit)                           slow_cold   fast_hot_low_supply  fast_passives_high  slow_passives_low
============================================  ==========  ===================  ==================  =================
preamp gain (preamp_gain, 8 to 15)            14.23       10.46                11.25               14.20
tail Vsd (preamp_tail_headroom, 0.15 V)       0.276 V     0.599 V              0.921 V             0.270 V
tail current (preamp_tail_current, 45.3)      78.8 uA     86.1 uA              64.2 uA             92.2 uA
preamp and bias supply (120 uA)               99.6 uA     108.7 uA             81.2 uA             116.5 uA
bias loop phase margin (45 deg)               65.9        73.3                 71.0                67.2
bias start-up share (0.99 to 1.01)            1.000       1.000                1.000               1.000
resolve time (comparator_resolve, 31 ns)      16.06 ns    7.10 ns              3.50 ns             19.04 ns
input noise (comparator_noise, 0.4 mV)        0.232 mV    0.227 mV             0.179 mV            0.248 mV
switch time constant (0.5 ns)                 0.349 ns    0.149 ns             0.104 ns            0.304 ns
sampling distortion (-65 dBc)                 -66.9 dBc   -69.3 dBc            -69.6 dBc           -67.7 dBc
VIN lowest after sampling (-0.1 V)            0.032 V     0.033 V              0.015 V             0.032 V
VIN highest after sampling (1.3 V)            1.145 V     1.154 V              1.152 V             1.145 V
TOP lowest (top_swing_low, 0 V)               0.142 V     0.182 V              0.103 V             0.162 V
TOP highest (top_swing_high, 1.22 V)          1.058 V     1.057 V              1.093 V             1.042 V
TOP settling near the threshold (0.25 LSB)    0.013 LSB   0.078 LSB            0.034 LSB           0.007 LSB
TOP settling at any decision (printed)        1.428 LSB   0.771 LSB            2.214 LSB           1.211 LSB
unit sigma, worst of 3 draws (0.36%)          0.298%      0.316%               0.281%              0.316%
calibration plates, coarse (0.25 step)        0.018       0.005                0.009               0.013
calibration plates, fine (0.25 step)          0.016       0.009                0.012               0.012
fine step (fine_step, 0.15 LSB)               0.131 LSB   0.131 LSB            0.133 LSB           0.130 LSB
============================================  ==========  ===================  ==================  =================

The settling error at any decision is largest at the first two trials of code 972 and 511, where TOP lies 200 to 460 LSB below the input and the saturated preamp's outputs still move after the decision, far from the threshold. The lowest preamp gain is 10.5 at fast and low supply, within its window of 8 to 15.

Comparator offset, 90 samples
-----------------------------

The comparator offset that CI judges comes from 30 fixed-seed mismatch samples at each corner, and a 30-sample sigma can read up to about 1.3 times low. ``make offset90`` runs the comparator_offset bench with 90 fixed-seed samples at tt, slow and fast and prints the statistics of each corner. It is run outside CI. Each sample measures the attenuation on the converter's DAC with its own mismatch, stores the comparator's offset with RESET high, searches the TOP level at which the decision flips, and refers it to the converter input with that attenuation.

The table gives the run of ``make offset90 OFFSET_JOBS=7`` at commit f4aaf50, which took 7 min 48 s with seven simulations at a time. Sigma is the sample standard deviation. The comparator_offset_window row holds the mean plus or minus 3 sigma within 1.5 mV, which leaves the fine calibration window of the plan (15 steps of about 0.14 LSB, 2.47 mV) room for the systematic offset.

======  =======  =========  ==========  ============  ========================  =======================================
Corner  Samples  Mean (mV)  Sigma (mV)  3 sigma (mV)  abs(mean) + 3 sigma (mV)  Latch alone, 3 sigma at its inputs (mV)
======  =======  =========  ==========  ============  ========================  =======================================
tt      90       -0.139     0.253       0.758         0.896                     6.299
slow    90       -0.117     0.198       0.595         0.712                     5.817
fast    90       -0.166     0.358       1.073         1.239                     7.571
======  =======  =========  ==========  ============  ========================  =======================================

Every corner is within 1.5 mV. The fast corner has the largest spread, because the preamp gain is lowest there (11.1 in preamp_bias) and the latch's own offset is largest. The storage divides the latch's offset by the preamp gain, the coupling ratio (about 0.81) and the attenuation, about 8 to 10 at the three corners. The stretch row comparator_offset (3.5 mV, judged at tt alone) is met at tt with 90 samples as well.

The release 1 comparator, without storage, gave 3.09, 3.03 and 3.72 mV for the mean plus 3 sigma in the same run of 90 samples at commit 08003cb, referred with the planned attenuation of 0.83.
