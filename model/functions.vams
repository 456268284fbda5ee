// Functions shared by the angcsa modules

// Current of a long nfet stack from a to b, EKV form
analog function real stack_current;
    input va, vb, is, vp, ut;
    real va, vb, is, vp, ut;
    real xa, xb;
    begin
        xa = (vp - va) / (2 * ut);
        xb = (vp - vb) / (2 * ut);
        xa = (xa > 40) ? xa : ln(1 + exp(xa));
        xb = (xb > 40) ? xb : ln(1 + exp(xb));
        stack_current = is * (xb * xb - xa * xa);
    end
endfunction

// Smooth max(x, 0) with a knee of width w
analog function real soft_excess;
    input x, w;
    real x, w;
    begin
        soft_excess = (x / w > 40) ? x : w * ln(1 + exp(x / w));
    end
endfunction

// Smooth step from 0 to 1, the slope of soft_excess
analog function real soft_step;
    input x;
    real x;
    begin
        soft_step = (x > 40) ? 1 : ((x < -40) ? 0 : 1 / (1 + exp(-x)));
    end
endfunction
