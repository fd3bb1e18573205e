Branch stack too tall at 1.62 V and 85 C
=========================================

At ss, 1.62 V, 85 C the branch currents fell out of balance. ``ifbw`` (schematic,
``benches/design/crossings.toml``) gave |i(a)/i(b)| up to 5.18 dB and 15.0 deg off
antiphase (ss_hot_low), 2.70 dB and 8.2 deg with res and cap high, and 1.44 dB at ff, 1.62 V,
85 C, against the 1 dB and 10 deg of ``branch_balance`` and ``branch_antiphase``.

The operating point shows two causes. The larger is the stack from X up to vlob: X at
0.449 V, 72 mV across M5's degeneration, M5's VDS and the quad's VGS of 0.89 V need about
1.64 V of gate bias, but vlob's source reaches only 1.544 V (76 mV from VDD). The quad's
common-source nodes then sit 0.21 V above X instead of 0.30 V, and M5 and M4C are in triode
(VDS 0.136 V against a Vdsat of 0.182 V). M5's gm falls to 4.4 mS with 2.3 mS of output
conductance, so branch a takes a smaller share of the ladder current. M4C passes its
current through triode or not, so the two branches no longer match. The smaller cause is
the op-amp's output source on the M5 side: g5 sits at M5's gate, 0.27 V below VDD, under
XMP2P's Vdsat of 0.35 V. That output's gain then falls below the other output's, and the
common-mode loop has too little gain to hold the pair (140 mV apart). With each cause
removed alone in a copy of the netlist at ss_hot_low, the op-amp output gave 4.6 dB and the
stack (an lvt quad, a lower X) gave 1.2 dB or less. At ff, 1.62 V, 85 C only the op-amp
output is short of room (VDS 0.31 V against 0.38 V).

Fix, in the blocks of the V-to-I stage:

- X lower at every corner: the IF bias and reference resistors (bias, XRVA to XRVC and
  XRV2) from l=40 to l=31, which puts X at 0.25 V at ss_cold and 0.35 V at ss_hot_low
  (was 0.32 V and 0.45 V).
- The follower's sink twice as wide (ssf, XMN1 m=40 to m=80, its diode XMN0 m=1 to m=2,
  same current), so its Vdsat of 57 mV keeps ssfo clear of it at the lower X.
- The op-amp's output sources twice as wide (opamp, XMP2P and XMP2N m=10 to m=20, the
  diode XMPD m=1 to m=2, same 10:1 mirror), for a Vdsat of 0.26 V.
- M5's degeneration from 116 to 122 ohm (mixin, XRS5 and XRS5B l=2.8 to l=2.95), which
  centres the ratio between the cold corners (branch a strong) and ss_hot_low (weak).

``ifbw`` after the fix (schematic, every step, 10, 80 and 160 MHz, worst magnitude of
20 log |i(a)/i(b)|). The quad is held static in two states: both pairs half on, as at the
LO crossing, and one pair on, as at the LO peak. The bandwidth is that of the switch
currents with one pair on.

=========================  ===========  ===========  ===========  ===========
corner                     crossing dB  one pair dB  phase, deg   bw_mhz
=========================  ===========  ===========  ===========  ===========
tt                         0.25         0.52         2.02         203 to 228
ss_cold                    0.56         0.82         1.70         148 to 171
ff_hot                     0.19         0.17         2.48         268 to 294
ss_hot_low                 0.93         0.27         3.76         194 to 221
ff_hot_low                 0.16         0.38         1.90         181 to 203
ss_cold_passive_low        0.61         0.97         2.83         240 to 279
ff_hot_passive_high        0.26         0.10         1.47         172 to 187
ss_hot_low_passive_high    0.46         0.25         2.66         157 to 178
=========================  ===========  ===========  ===========  ===========

Branch a is strong at the cold corners and weak at ss_hot_low, because M5's gm still
rises with its VDS near the knee. The two ends leave 0.03 dB (ss_cold_passive_low) and
0.07 dB (ss_hot_low) to the 1 dB row. The figures include the later changes to the
follower's drain source and the 2 pF at the cascode gate.

The stack still has only 50 mV to spare at ss_hot_low. The quad's VGS is its largest term:
an lvt quad of the same size lifts the common-source nodes by 0.11 V there.
