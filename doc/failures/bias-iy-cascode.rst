IY copies lose saturation over the decade of IY
===============================================

The first bias block biased the cascodes of the IY copies from the IX branch, like those of
the IX copies. Over IY = 1 to 10 uA the gate-source voltage of the IY mirror devices moves
too far for one fixed cascode voltage: either the input cascode left saturation at 1 uA or
the mirror device did at 10 uA, so the copies no longer matched.

Fix: the IY input is a stacked diode pair (MCY0 over MY0), so the cascode gate follows IY
itself, and the copies keep their margin at both ends of the range.
