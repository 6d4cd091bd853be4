// ----------------------------------------------------------------------
// selra_tb_util.svh    Check counting and radix helpers of the tests
// ----------------------------------------------------------------------

// check counting: PASS <bench> only when every check passed
integer n_checks = 0;
integer n_failed = 0;

task automatic check(input bit ok, input string what);
    n_checks = n_checks + 1;
    if (ok) $display("PASS %s", what);
    else begin
        n_failed = n_failed + 1;
        $display("FAIL %s", what);
    end
endtask

task automatic finish_bench(input string name);
    $display("%s: %0d checks, %0d failed", name, n_checks, n_failed);
    if (n_failed == 0 && n_checks > 0) $display("PASS %s", name);
    else                               $display("FAIL %s", name);
    $finish;
endtask

// S packed as 15 signed bytes, S_n at sv[n*8-1 -: 8]

// e(beta) = sum_n S_n beta^(15-n)
function automatic real e_val(input logic [119:0] sv, input real b);
    real acc;
    acc = 0.0;
    for (int n = 1; n <= 15; n++) acc = acc * b + $itor($signed(sv[n*8-1 -: 8]));
    return acc;
endfunction

// Root of e in (1.5, 2.0) by 60 halvings in real arithmetic; -1.0 when e(1.5) < 0 < e(2.0) fails.
function automatic real e_root(input logic [119:0] sv);
    real lo, hi, mid;
    lo = 1.5;
    hi = 2.0;
    if (!(e_val(sv, lo) < 0.0 && e_val(sv, hi) > 0.0)) return -1.0;
    for (int i = 0; i < 60; i++) begin
        mid = 0.5 * (lo + hi);
        if (e_val(sv, mid) > 0.0) hi = mid;
        else                      lo = mid;
    end
    return 0.5 * (lo + hi);
endfunction

// S from two codes given MSB first as 15-bit vectors (bit 14 = first decision).
function automatic logic [119:0] s_of_codes(input logic [14:0] a, input logic [14:0] b);
    logic [119:0] sv;
    for (int n = 1; n <= 15; n++) sv[n*8-1 -: 8] = 8'($signed({1'b0, a[15-n]}) - $signed({1'b0, b[15-n]}));
    return sv;
endfunction

function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
endfunction

// Code of an ideal stage of gain g from vcm, D_1 forced to first, comparator offset off (Vref units)
function automatic logic [14:0] stage_code(input real g, input bit first, input real off);
    real y;
    logic [14:0] c;
    y = 0.0;
    for (int k = 1; k <= 15; k++) begin
        c[15-k] = (k == 1) ? first : (y + off > 0.0);
        y = g * y - (g - 1.0) * (c[15-k] ? 1.0 : -1.0);
    end
    return c;
endfunction
