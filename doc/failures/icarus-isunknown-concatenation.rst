$isunknown on a concatenation in Icarus 13
==========================================

In its first runs the comparator of the channel model in the search testbench read
unknown at every trial, whatever X had integrated. The model marks its charge as unusable
when any of ON, SX, TRIM_ON, HALF, TRIM or DCODE is unknown, and it tested this with
$isunknown on their concatenation. Icarus 13 returned 1 for that concatenation although
every bit was known. A standalone case shows the same thing. With a = 1 and b = 0,
r = $isunknown({a, b}) sets r to 1, while $isunknown on a single vector of the same
bits gives 0. An if statement on the same call came out false in one small test and
true in another, so the result cannot be trusted in any context.

We now test a concatenation with a reduction XOR against unknown, (^{a, b}) === 1'bx,
which is true exactly when one of the bits is X or Z. $isunknown stays in use on named
vectors, where it is right.

Seen in the search testbench of the logic bench on Icarus 13.0.
