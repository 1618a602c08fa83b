Bootstrapped switch turn-on
===========================

In the first kradc_boot the bottom-plate discharge device XMBOT let go of the bootstrap capacitor's bottom
plate while the switch gate was still rising. The bottom plate dipped to -0.47 V, forward-biasing its
junctions and putting 1.53 V across XMCTN1 at ff_cold. XMBOT is now 20 um and turns off two buf_1 delays
later, and the gate pull-up XMTOP went from 8 um to 4 um to slow the gate's rise. The dip is now about
-0.02 V, and the largest gate-source or gate-drain voltage at ff_cold is 1.38 V (switch bench).
