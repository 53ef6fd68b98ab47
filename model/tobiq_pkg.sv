// Tobiq model constants

`timescale 1ns/1ps

package tobiq_pkg;

  // solver step, in ns and in s
  // Explicit Euler stays stable while 2 pi GBW STEP is under 2. At 25 ns and
  // the fastest fitted GBW (8.4 MHz at ff_1v98_0C) it is 1.3.
  localparam real STEP_NS = 25.0;
  localparam real STEP = 25.0e-9;
  localparam real BOLTZMANN = 1.380649e-23;

  // Scale a one-sided density (per root hertz) to the sample deviation at the step.
  function automatic real step_sigma(real density);
    return density * $sqrt(1.0 / (2.0 * STEP));
  endfunction

endpackage

// Draw a white sample of unit variance. A uniform draw is used because it is
// far cheaper in Icarus than a normal one, and the filter's band, a thousand
// times narrower than the step rate, makes what reaches OUT Gaussian.
`define unit_noise(seed) ($itor($random(seed)) * 8.0654e-10)

