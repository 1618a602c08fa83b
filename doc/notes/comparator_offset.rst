Comparator offset
=================

The first kradc_cmp had 8 um x 0.5 um input devices and a 2 um x 0.2 um latch NMOS pair, and its offset
sigma was 9.2 mV over 40 mismatch draws at tt, over the 6 mV design target. Turning mismatch off one device
pair at a time showed 4.9 mV from the latch NMOS and 5.2 mV from the inputs. The inputs are now 14 um x
0.6 um and the latch NMOS 4 um x 0.4 um. The tail was widened to 8 um and the precharge devices cut to
0.5 um to keep the decision at ss_cold under 0.5 ns.

Result: 6.06 mV sigma over 40 draws at tt (`signoff sim ... offset --corner tt --samples 40`), inside the
12 mV row but at the design target with no margin. The draws have a mean of +11.4 mV, which is systematic.
It comes from the comparator's kickback into the 50 ohm input source, which moves the trip point, partly
offset by the kick into the reference source of the bench.

The residue budget then gave each pair its own 4 um tail switch, 10 um x 0.84 um inputs and a 5.3 um x
0.3 um latch NMOS (residue_budget.rst, "Present comparator"). Eight draws at tt give 5.63 mV sigma
(``signoff sim signoff/kradc.toml offset --corner tt --samples 8``). The 40-draw figure of this cell is
the CI run's. The bench now refuses a draw whose flip point lies outside its plus or minus 50 mV search
or whose decision was left at mid-rail, and prints nan for it.

The first offset run flipped at every input below -100 mV. Its reference nodes had no decoupling, so the
tail kick pulled REFP down through the 1 kohm source. The bench now decouples them with cap_cmim as the
ladder taps are.
