Kit devices multiplied with m= but not mult=
============================================

Every multiplied kit device in the first circuit was written as one finger with ``m=N``. The
kit's models scale each device's threshold mismatch by 1/sqrt(l w mult), and ``m=`` leaves
``mult`` at 1, so each such device carried the mismatch of one finger, sqrt(N) too much (M3
and M4 with m=30, the quad with m=5, M5 and M4C with m=8, the follower, the op-amp and bias).
The pre-trim offsets, the trim reach they seemed to need and the LO feedthrough samples all
rested on that.

Fix: every kit device with ``m=N`` also carries ``mult=N``. A device that is drawn may instead
be written as one device with ``nf`` and its total width, which the kit treats alike.

The ``cal`` bench at ss_cold over its 20 samples (seeds 1 to 20, schematic, ``signoff sim
signoff/dobgain.toml cal --corner ss_cold --samples 20``), before and after the change and
with nothing else changed, gave the offsets below. The pre-trim offset's spread halved
(standard deviation 12.7 mV to 6.4 mV, largest 42.0 mV to 20.2 mV). The three samples that
missed the residual row (5, 12 and 17, with pre-trim offsets of 34.6 to 42.0 mV, at or past the
35.6 mV trim reach) now leave 0.65, 1.38 and 0.78 mV.

.. list-table:: Offsets at the IF input, highest step, ss_cold (schematic)
   :header-rows: 1

   * - Sample
     - offset_pre_mv, m= only
     - residual_mv, m= only
     - offset_pre_mv, with mult=
     - residual_mv, with mult=
   * - 1
     - 6.5
     - 0.70
     - 1.3
     - 0.45
   * - 2
     - 6.6
     - 0.39
     - 1.2
     - 0.39
   * - 3
     - 1.7
     - 1.21
     - 8.0
     - 1.37
   * - 4
     - 9.2
     - 0.81
     - 9.1
     - 0.68
   * - 5
     - 34.6
     - 3.18
     - 20.2
     - 0.65
   * - 6
     - 28.4
     - 0.87
     - 7.1
     - 0.73
   * - 7
     - 35.9
     - 0.83
     - 19.6
     - 0.93
   * - 8
     - 33.3
     - 0.34
     - 13.9
     - 0.79
   * - 9
     - 7.2
     - 0.85
     - 4.9
     - 0.74
   * - 10
     - 3.9
     - 0.84
     - 1.1
     - 0.87
   * - 11
     - 25.8
     - 0.62
     - 12.6
     - 0.77
   * - 12
     - 42.0
     - 7.61
     - 15.1
     - 1.38
   * - 13
     - 17.8
     - 0.51
     - 3.6
     - 1.08
   * - 14
     - 34.3
     - 0.78
     - 12.5
     - 0.57
   * - 15
     - 10.9
     - 0.62
     - 7.5
     - 0.70
   * - 16
     - 8.5
     - 0.84
     - 3.1
     - 0.75
   * - 17
     - 38.2
     - 6.90
     - 16.4
     - 0.78
   * - 18
     - 20.7
     - 0.73
     - 0.1
     - 0.50
   * - 19
     - 16.2
     - 0.79
     - 6.3
     - 0.70
   * - 20
     - 21.0
     - 0.57
     - 17.5
     - 0.50
