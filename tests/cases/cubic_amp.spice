* A memoryless cubic amplifier with the blocks' ports, for the two-tone and
* single-tone benches' own check (tests/test_iip3.py); never a signed-off block.
* Input matched (50 ohm), output EMF a1 v + a3 v^3 behind 50 ohm: with the 50 ohm
* load, S21 = a1 / 2 and, for input amplitudes A at rfin,
*   IIP3:  A^2 = (4/3) |a1 / a3|             -> 1.249 dBm for a1 = 4, a3 = -40 /V^2
*   P1dB:  A^2 = (1 - 10^(-1/20)) (4/3) |a1 / a3| -> -8.386 dBm (9.64 dB below IIP3)
* (input power A^2 / (2 * 50 ohm): the matched input takes the available power)
.subckt cubic_amp rfin rfout en vdd vss
Rin rfin vss 50
Bout o vss v = 4 * v(rfin) - 40 * v(rfin) * v(rfin) * v(rfin)
Rout o rfout 50
Ren en vss 1meg
.ends cubic_amp
