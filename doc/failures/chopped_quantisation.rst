Chopped search resolving two LSB
================================

The plan budgets the quantisation of the search at 0.5 LSB, centred by the half cell.
The planted-offset sweep at ss_cold (bench ``offsets``, schematic, no mismatch, 11 offsets
from -116 to +115 LSB) left residuals of up to 0.82 LSB, 0.23 mV at the IF input. With no
sense offset both 7-bit searches end on the same code, and their sum, the 8-bit code, is
always even: the chopped search then resolves 2 LSB, and the half cell centres that to
within 1 LSB. Samples with a sense offset reach the odd codes, which is why the 20 samples
of ``cal`` show no such spread.

Not fixed. The residual row allows 2 mV, and the project row of the sweep holds the
residual to the 1 LSB that the logic guarantees. Shifting the grid of the swapped search by
one LSB against the direct one would give the sum 1 LSB resolution; that change to the
logic and to the half cell is not made yet.
