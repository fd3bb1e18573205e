Follower drain source in triode at ff_hot
=========================================

The follower's drain current source XMP1 sits across the VSG of the lvt shunt device M2,
since the follower's drain drives M2's gate. At ff_hot M2's threshold is low and, at the IF
peak where M2 carries its least current, its VSG fell under XMP1's Vdsat (40 um at L 0.5
carrying about 0.8 mA). ``headroom`` (schematic, -12.2 dBm available IF, LO on, highest step)
gave XMP1 -130 mV out of saturation at ff_hot; every other branch device kept at least
150 mV there. A regular-threshold M2 cured ff_hot but cut M2 off at the IF peak at ss_cold
(0.7 uA least current, the follower itself -69 mV).

Fix: XMP1 five times wider (ssf, m=10 to m=50, 200 um), with its diode XMP0 and the sink's
feed XMP2 m=1 to m=5, so every current is unchanged. Four times left 48 mV at ff, 1.98 V,
85 C with res and cap high.

``headroom`` after the fix (schematic; least over the window; least follower current is
the smaller of the follower's and the shunt device's):

===========================  ==================  ==========================  ===============
corner                       least margin (mV)   least room to a rail (mV)   follower (uA)
===========================  ==================  ==========================  ===============
tt                           115 (sink)          423 (ssf drain)             316
ss_cold                      55 (sink)           458 (g5)                    66
ss_hot_low                   53 (M5)             324 (g5)                    566
ff_hot                       117 (XMP1)          354 (ssf drain)             703
ff_hot_low                   75 (XMP1)           286                         451
ss_cold_passive_low          65                  403                         203
ff_hot_passive_high          69 (XMP1)           270                         463
ss_hot_low_passive_high      97                  356                         477
===========================  ==================  ==========================  ===============

At ss_cold the shunt device carries only 66 uA at the IF peak, the least follower current
of any corner; ``comp`` gives 0.17 dB of compression there.

The bench is in ``benches/design/headroom.toml``, outside CI, since it probes devices inside
the blocks that are drawn.
