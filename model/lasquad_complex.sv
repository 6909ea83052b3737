// ============================================================================
//  lasquad_complex.sv      complex numbers and two-port matrices
// ============================================================================

`timescale 1ns / 1ps

package lasquad_complex;

  typedef struct {
    real re;
    real im;
  } complex_t;

  // m11 m12 / m21 m22
  typedef struct {
    complex_t m11;
    complex_t m12;
    complex_t m21;
    complex_t m22;
  } matrix_t;

  localparam real PI = 3.14159265358979323846;

  // ----------------------------------------------------------------------------
  //  Complex numbers
  // ----------------------------------------------------------------------------

  function automatic complex_t cx(real re, real im);
    complex_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic complex_t c_add(complex_t a, complex_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t c_sub(complex_t a, complex_t b);
    return cx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_t c_neg(complex_t a);
    return cx(-a.re, -a.im);
  endfunction

  function automatic complex_t c_scale(complex_t a, real k);
    return cx(k * a.re, k * a.im);
  endfunction

  function automatic complex_t c_mul(complex_t a, complex_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic real c_abs(complex_t a);
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction

  function automatic complex_t c_div(complex_t a, complex_t b);
    real norm = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
  endfunction

  function automatic real c_arg_deg(complex_t a);
    return $atan2(a.im, a.re) * 180.0 / PI;
  endfunction

  function automatic real c_db(complex_t a);
    return 20.0 * $log10(c_abs(a));
  endfunction

  // ----------------------------------------------------------------------------
  //  Two-port matrices
  // ----------------------------------------------------------------------------

  function automatic complex_t m_det(matrix_t m);
    return c_sub(c_mul(m.m11, m.m22), c_mul(m.m12, m.m21));
  endfunction

  function automatic matrix_t m_mul(matrix_t a, matrix_t b);
    matrix_t p;
    p.m11 = c_add(c_mul(a.m11, b.m11), c_mul(a.m12, b.m21));
    p.m12 = c_add(c_mul(a.m11, b.m12), c_mul(a.m12, b.m22));
    p.m21 = c_add(c_mul(a.m21, b.m11), c_mul(a.m22, b.m21));
    p.m22 = c_add(c_mul(a.m21, b.m12), c_mul(a.m22, b.m22));
    return p;
  endfunction

  // to + (from - to) * remaining
  function automatic matrix_t m_blend(matrix_t from, matrix_t to, real remaining);
    matrix_t m;
    m.m11 = c_add(to.m11, c_scale(c_sub(from.m11, to.m11), remaining));
    m.m12 = c_add(to.m12, c_scale(c_sub(from.m12, to.m12), remaining));
    m.m21 = c_add(to.m21, c_scale(c_sub(from.m21, to.m21), remaining));
    m.m22 = c_add(to.m22, c_scale(c_sub(from.m22, to.m22), remaining));
    return m;
  endfunction

  // T with (a1, b1) = T (b2, a2), so the T-matrices of a chain multiply in
  // signal order
  function automatic matrix_t s_to_t(matrix_t s);
    matrix_t t;
    t.m11 = c_div(cx(1.0, 0.0), s.m21);
    t.m12 = c_neg(c_div(s.m22, s.m21));
    t.m21 = c_div(s.m11, s.m21);
    t.m22 = c_neg(c_div(m_det(s), s.m21));
    return t;
  endfunction

  function automatic matrix_t t_to_s(matrix_t t);
    matrix_t s;
    s.m11 = c_div(t.m21, t.m11);
    s.m12 = c_div(m_det(t), t.m11);
    s.m21 = c_div(cx(1.0, 0.0), t.m11);
    s.m22 = c_neg(c_div(t.m12, t.m11));
    return s;
  endfunction

endpackage
