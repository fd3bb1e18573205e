Residual over one LSB from comparator noise
===========================================

The logic bench (RTL in Icarus around the calibration model, 306 cases, comparator offset
within 6 LSB and 0.1 LSB rms of noise) left 4 stored codes with residuals of 1.01 to
1.12 LSB against its 1 LSB check. Each of the 7-bit search codes lay within the noise of
its crossing; with a noiseless comparator the same offsets leave 0.01 to 0.88 LSB.

Cause: the two chopped 7-bit searches resolve 2 LSB and the half cell centres the sum to
within 1 LSB, so the noiseless residual already spans -1 to +1 LSB. A decision within
the comparator's noise of its trip point moves one search by one code, and near either end
of that span the residual passes 1 LSB by about the noise.

Not fixed. The logic follows its sequence; a tighter residual needs finer resolution of
the sum (see *Chopped search resolving two LSB*), which changes the half cell and the
searches together. The four cases stay listed as misses and the logic bench's row stays
open.
