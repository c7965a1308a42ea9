# Design failures

Each entry is a failure met while designing Livaro, with its cause and its fix.

## System design

- **Loop fit diverged.** The first fit matched the impulse response of the whole
  loop with the fast loop closed. With a above 1 that response grows as (-a)^n, so
  the late samples swamped the fit and left a loop pole at 1.36. The fit now matches
  the DAC paths with the fast loop open to L minus the fast loop's own sampled
  response, which keeps the NTF poles and leaves 1 + P as the extra zero.
- **Best NTF was unstable.** OBG 2.1 gave the highest SQNR at -3 dBFS on one tone but
  ran away on a slow -3 dBFS tone and on DC inputs from 0.72 of full scale.
  `make design` now takes the best NTF that survives DC steps to 0.8 of full scale
  and slow and fast tones at both phases.
- **DC gain 1.8 % low.** With the input weighted like DAC1, the resonator g leaves
  a DC gain of k1/(k1 + g). The input resistor is now sized for k1 + g.
- **Symmetric Hann window.** `np.hanning(N)` leaks a coherent tone into bins beyond its
  neighbours and capped the measured SNDR near 65 dB. The periodic window
  `np.hanning(N + 1)[:-1]` is used.
- **STF computed on an unstable path.** The forward gain was first taken with the
  fast loop alone closed, which is unstable for a above 1, and gave NaN. The STF is
  now read from the whole closed loop with a unity-gain quantizer.

## Logic and testbenches

- **Logic outputs unknown.** d_cosim maps the first node of an XSPICE vector to the
  most significant bit of the Verilog port. Listed least significant first, reset
  and clock landed on constant inputs and every output stayed unknown. The bridge
  now lists the nodes most significant first.
