// Read margin statistics shared by the zscore post program and the macro model.
package sq_stats_pkg;

  localparam int ARRAY_BITS = 256;

  localparam real SQRT_PI = 1.7724538509055160273;
  localparam real SQRT_2  = 1.4142135623730950488;

  // ERROR FUNCTION

  // Below 2 the series of Abramowitz and Stegun, Handbook of Mathematical
  // Functions, equation 7.1.6 has only positive terms. Above 2 the continued
  // fraction of equation 7.1.14 is taken from its tail, which keeps the tail
  // relative error near 1e-13 where 1 - erf(x) would lose every digit.
  function automatic real erfc(input real x);
    real sum;
    real term;
    real fraction;

    if (x < 0.0)
      return 2.0 - erfc(-x);

    if (x < 2.0) begin
      term = x;
      sum  = x;
      for (int n = 1; n < 50; n++) begin
        term = term * 2.0 * x * x / (2 * n + 1);
        sum  = sum + term;
      end
      return 1.0 - 2.0 / SQRT_PI * $exp(-x * x) * sum;
    end

    fraction = x;
    for (int k = 60; k > 0; k--)
      fraction = x + (k / 2.0) / fraction;
    return $exp(-x * x) / (SQRT_PI * fraction);
  endfunction

  // BITLINE DIFFERENTIAL

  function automatic real dv_mean(input real mu_r, input real mu_t);
    return mu_r * mu_t;
  endfunction

  // Variance of the product of two independent normal variables
  function automatic real dv_variance(input real mu_r, input real sigma_r,
                                      input real mu_t, input real sigma_t);
    return mu_r * mu_r * sigma_t * sigma_t
         + mu_t * mu_t * sigma_r * sigma_r
         + sigma_r * sigma_r * sigma_t * sigma_t;
  endfunction

  // READ MARGIN

  function automatic real zscore(input real mu_dv, input real sigma_dv,
                                 input real mu_vos, input real sigma_vos);
    real abs_vos;

    abs_vos = (mu_vos < 0.0) ? -mu_vos : mu_vos;
    return (mu_dv - abs_vos) / $sqrt(sigma_dv * sigma_dv + sigma_vos * sigma_vos);
  endfunction

  function automatic real p_fail(input real z);
    return 0.5 * erfc(z / SQRT_2);
  endfunction

  // ln(1 - p) by its series for small p. $ln(1.0 - p) would round 1 - p
  // and lose about half the digits of p near 1e-9.
  function automatic real ln_one_minus(input real p);
    if (p > 1.0e-4 || p < -1.0e-4)
      return $ln(1.0 - p);
    return -p * (1.0 + p * (0.5 + p * (1.0 / 3.0 + p * 0.25)));
  endfunction

  function automatic real array_yield(input real probability, input int bits);
    if (probability <= 0.0)
      return 1.0;
    if (probability >= 1.0)
      return 0.0;
    return $exp(bits * ln_one_minus(probability));
  endfunction

endpackage
