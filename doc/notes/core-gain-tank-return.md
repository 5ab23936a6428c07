# Core gain bench: the tank returned through the VDD bondwire

The first run of the core's own bench (`signoff sim signoff/lna_core.toml core_gain --corner tt`,
extracted core) printed gain_best_db = 11.02 against the 15 dB row, while lna_ac on the same
extracted core gave 17.19 dB at tt.

Cause: the bench's tank inductor went from tank to the pin VDD, which sits behind the package
model's 1 nH VDD bondwire. The bondwire added to the 2 nH tank at RF and lost its Q, so no
code put the peak at 2.44 GHz. At the top level the tank's supply end returns through the 5 ohm
feed and the decoupling block, not through the bondwire.

Fix: the bench returns the tank inductor to the bench's own supply node, ahead of the bondwire.
The same run then printed 20.42 dB at tt. The whole run of signoff/lna_core.toml gave 19.32 dB
at ss_hot, the lowest of the four corners, and 21.50 dB at the highest.

The bench is now core_ac on the shared fixture benches/core_fixture.inc, where the inductor
returns to the core's vddt pin and the tank loop closes in the tank decap inside the core, fed
from VDD through 5 ohm as at the top level.
