Dummy junctions on the coarse gate
==================================

The dummy of the coarse switch puts two more n+ junctions on GC. With it, the held
current at code 1 and 70 C drooped by -0.202% over the 120 us hold at tt (memory bench,
extracted core), past the 0.2% limit of droop_code1, against -0.118% before.

Copies of that run showed that the added leakage hardly depends on the dummy's size.
Halving both XMS3 and the dummy gave -0.189%, and the dummy with no junction area or
perimeter at all gave -0.186%. Most of it is the gmin of 1e-12 S that ngspice puts
across every junction, 0.5 to 0.7 pA a junction at GC's level: with gmin at 1e-15 S the
same run gave -0.071% with the dummy and -0.053% without. The rest is the dummy's real
junction leakage at 70 C.

XMS3, the dummy XMD and the lead switch XMZ now sit in an isolated p-well whose body is
MC, which the leakage buffer holds within a few millivolts of GC in the hold. No
junction on GC or on the floating lead node NZ then sees a bias, real or simulated. The
droop at 70 C is now +0.003% to +0.009% at code 15 and +0.009% to +0.021% at code 1 over
the three corners, against -0.072% and -0.121% at worst before.
