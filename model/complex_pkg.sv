// ==========================================================================
// complex_pkg.sv    Complex arithmetic for the real-number model
// ==========================================================================

`timescale 1ns / 1ps

// Icarus has no unpacked structs, so a complex number is two IEEE doubles
// packed into 128 bits, real part on top.
package complex_pkg;

    typedef logic [127:0] complex_t;

    localparam real PI = 3.14159265358979;

    function automatic complex_t cx(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re(input complex_t z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real im(input complex_t z);
        return $bitstoreal(z[63:0]);
    endfunction

    function automatic complex_t cadd(input complex_t a, input complex_t b);
        return cx(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t csub(input complex_t a, input complex_t b);
        return cx(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic complex_t cmul(input complex_t a, input complex_t b);
        return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t cscale(input complex_t a, input real k);
        return cx(k * re(a), k * im(a));
    endfunction

    function automatic complex_t cdiv(input complex_t a, input complex_t b);
        real norm;
        norm = re(b) * re(b) + im(b) * im(b);
        return cx((re(a) * re(b) + im(a) * im(b)) / norm,
                  (im(a) * re(b) - re(a) * im(b)) / norm);
    endfunction

    function automatic complex_t cinv(input complex_t a);
        return cdiv(cx(1.0, 0.0), a);
    endfunction

    function automatic complex_t conj(input complex_t a);
        return cx(re(a), -im(a));
    endfunction

    function automatic real cabs(input complex_t a);
        return $sqrt(re(a) * re(a) + im(a) * im(a));
    endfunction

    function automatic real carg(input complex_t a);
        return $atan2(im(a), re(a));
    endfunction

    // e^z
    function automatic complex_t cexp(input complex_t z);
        return cscale(cx($cos(im(z)), $sin(im(z))), $exp(re(z)));
    endfunction

    // a || b
    function automatic complex_t cpar(input complex_t a, input complex_t b);
        return cdiv(cmul(a, b), cadd(a, b));
    endfunction

    function automatic real wrap_degrees(input real angle);
        real wrapped;
        wrapped = angle;
        while (wrapped > 180.0)
            wrapped = wrapped - 360.0;
        while (wrapped <= -180.0)
            wrapped = wrapped + 360.0;
        return wrapped;
    endfunction

endpackage
