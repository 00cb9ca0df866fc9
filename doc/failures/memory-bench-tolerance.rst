Held current moved by the simulator tolerance
=============================================

The memory bench first showed the untrimmed error of the first sampling 0.034% away
from the second and third, although nothing in the cell changes between them. The gate
of the memory device stepped by 29 uV when X jumped from 1.05 V to 2.64 V at tick 5,
against 51 uV in the next interval. With reltol at 1e-5 the step is 0.9 uV in both.
The held charge on the gate is a fraction of a femtocoulomb, which the default relative
tolerance does not conserve.

The fix sets reltol to 1e-4 in the memory and sink output benches, where the step is
6 uV and the three samplings now agree within 0.0003% at every corner (0.01% under
mismatch). It costs about a third more CPU time than the default. A run with FRST held low also showed no drift, because the fine
switches close at tick 0 and the OTA overwrites both fine capacitors.

Seen in benches/memory.sp at tt.
