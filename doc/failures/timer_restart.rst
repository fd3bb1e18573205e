Start-up timer kept its charge through a restart
================================================

The branch-b gates are tied to the reference diode at start-up until the mixin timer
(0.5 pF charged from the bias current) trips its inverter. With EN taken low and high again
while VDD stays on, the bias current stops but nothing empties the timer, so it still reads
charged at the restart and the gates are never tied. With EN low from the moment VDD comes
up, the operating point left the timer floating high as well, and the gates were not tied at
the first start either (``restart``, schematic, tt: no release found).

Fix: EN is a port of mixin, vtoi and core, and a 1 um switch (XSR) empties the timer while EN
is low, through a kit inverter (XIR). The port order is now

- mixin: X a b g5 gb vcas ib EN VDD VSS
- vtoi: ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS
- core: ifg a b lgp lgn outp outn G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS

``restart`` (``benches/design/restart.toml``, schematic; EN high at 0.1 us, low from 4 to
5 us, VDD on throughout) gives the tie held through the restart and released after the
same delay as at the first start:

=========  ===================  ======================  ==========================
corner     first release (us)   restart release (us)    tie signal during restart
=========  ===================  ======================  ==========================
tt         1.78                 1.77                    1.80 V (VDD 1.80 V)
ss_cold    2.07                 2.06                    1.62 V (VDD 1.62 V)
ff_hot     1.31                 1.31                    1.97 V (VDD 1.98 V)
=========  ===================  ======================  ==========================
