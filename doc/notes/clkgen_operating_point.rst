Clock generator operating point
===============================

The clkgen bench stopped at ss_cold with 'timestep too small'. The cross-coupled NOR core has no unique DC
state, and the operating point found by gmin stepping left it between states. The bench ramps the supply
from 0 V over 2 ns instead, as the adc and startup benches do, so the core starts from a defined state.
