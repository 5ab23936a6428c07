# Core layout: the 0.5 um inverter nMOS broke Metal2 rules

The first DRC of the drawn core (`signoff run signoff/lna_core.toml --only drc,lvs`) had LVS
matched but failed on MINVN, the 0.5 um nMOS of the reset inverter, and on the thin wires
around it:

- M2.b (0.21 um): 10 places where the generator's Metal2 on the source and drain strips came
  within 0.105 um of its own Metal2 pads on the gate vias.
- M2.d (0.144 um2): the strips' Metal2 was 0.2 um by 0.44 um.
- M4.c1: 0.2 um Metal4 wires ended on Via3 without the 0.05 um endcap.

The cause is the device's width. Magic's sg13_lv_nmos generator puts the gate contacts 0.22 um
beyond the diffusion and a via on every strip, which leaves no room for both at 0.5 um. The
1 um pMOS of the inverter and every 2 um finger were clean.

Moving the bottom gate contact away (`botc 0`) did not help: the guard ring then moves in and
its pSD comes within 0.3 um of the gate (pSD.j).

Fix: MINVN keeps its gate contacts at both ends, and the generator draws no strip vias
(`viasrc 0 viadrn 0`). The script puts its own Via1 on each strip with Metal2 only 0.21 um
high, which leaves 0.22 um to the gate pads, and takes the Metal2 sideways over the guard ring
to Via2 and Via3 beside the device. The gate gets a Metal2 bar at both ends, so the bottom gate
pad is no longer a small island. The inverter's Metal4 wires are 0.3 um wide. DRC then found
no violation and LVS still matched 38 devices and 12 ports.
