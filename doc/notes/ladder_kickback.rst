Ladder kickback
===============

With about 100 ohm segments and 5 pF on each tap, the ladder was 2.7 mV off twelve nanoseconds after a
comparator clock edge. Decoupling every tap turns the string into a slow distributed RC line whose slowest
time constant is about R_total C_total / pi^2, so the kick from six comparators had not decayed by the next
sampling edge. The segments are now about 51 ohm (0.49 mA from the references) with 2 pF on each tap, which
leaves 0.30 mV at the next sampling edge (ladder bench, tt). That is still over the 0.1 mV target of the
plan. A lower string resistance, less tap capacitance or a comparator with less kickback is needed, and
the residual at tt shows whether the 0.30 mV matters (it is about 0.1 LSB).
