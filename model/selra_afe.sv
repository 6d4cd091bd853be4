// ----------------------------------------------------------------------
// selra_afe.sv    Real-number MDAC, comparator and stage fit
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_afe #(
    parameter int SEED   = 1,
    parameter int NMAX   = 256,             // steps and OTA points a file may hold
    parameter int LOGMAX = 4096             // cal-mode steps kept for the line fit
) (
    input  logic clk,
    input  logic run1,
    input  logic samp1,
    input  logic step1,
    input  logic cal1,
    input  logic run2,
    input  logic step2,
    input  logic rst2,
    input  logic d2,
    input  real  vin,                       // differential volts
    output logic q
);

    // ------------------------------------------------------------------
    // Parameters of the file
    // ------------------------------------------------------------------

    string  corner;
    integer sample;
    real    vref, beta_eff, p, phase_ns, slew_step_v, slew_ns, tau_ns;
    real    comp_offset, sigma_samp, sigma_track, sigma_amp;     // volts

    // recorded steps of mdac_step
    integer n_steps;
    real    step_y  [0:NMAX-1];
    integer step_d  [0:NMAX-1];
    bit     step_f  [0:NMAX-1];
    real    step_y1 [0:NMAX-1];

    // OTA static transfer: input vi needed for output vo
    integer n_ota;
    real    ota_vo  [0:NMAX-1];
    real    ota_vi  [0:NMAX-1];
    real    ota_sl  [0:NMAX-1];             // slope of the segment from each point

    real    sr;                             // V/ns

    // ------------------------------------------------------------------
    // Stage in use
    // ------------------------------------------------------------------

    real    beta_c, c0, h, h1;
    real    fit_beta_c, fit_c0, fit_h, fit_h1, fit_rms;
    bit     use_ota    = 1'b1;
    bit     use_settle = 1'b1;
    bit     noise_on   = 1'b0;
    integer seed       = SEED;

    // ------------------------------------------------------------------
    // Number and word helpers
    // ------------------------------------------------------------------

    function automatic real absr(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], at least one digit before the exponent
    function automatic bit is_number(input string s);
        int  i, n, nd;
        n  = s.len();
        i  = 0;
        nd = 0;
        if (n == 0) return 0;
        if (s[i] == "+" || s[i] == "-") i++;
        while (i < n && is_digit(s[i])) begin i++; nd++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && is_digit(s[i])) begin i++; nd++; end
        end
        if (nd == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            nd = 0;
            while (i < n && is_digit(s[i])) begin i++; nd++; end
            if (nd == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic bit is_integer(input string s);
        int i;
        if (s.len() == 0) return 0;
        i = (s[0] == "+" || s[0] == "-") ? 1 : 0;
        if (i == s.len()) return 0;
        while (i < s.len()) begin
            if (!is_digit(s[i])) return 0;
            i++;
        end
        return 1;
    endfunction

    // Pass the word as an argument: a string method on an array element crashes Icarus 13.
    function automatic real to_real(input string s);
        return s.atoreal();
    endfunction

    // words of one line, comment dropped
    string words [0:7];
    integer n_words;

    task automatic split_line(input string line);
        integer start;
        byte    c;
        n_words = 0;
        start   = -1;
        for (int i = 0; i <= line.len(); i++) begin
            // Compare codes, not escapes: Icarus reads "\r" in a comparison as the letter r.
            c = (i < line.len()) ? line[i] : 8'd10;
            if (c == 8'd35) c = 8'd10;
            if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                if (start >= 0) begin
                    if (n_words < 8) words[n_words] = line.substr(start, i - 1);
                    n_words++;
                    start = -1;
                end
                if (c == 8'd10) break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------

    function automatic string key_name(input integer k);
        case (k)
            0:  return "corner";
            1:  return "sample";
            2:  return "vref";
            3:  return "beta_eff";
            4:  return "cp_over_cf";
            5:  return "phase_ns";
            6:  return "slew_step_v";
            7:  return "slew_ns";
            8:  return "tau_ns";
            9:  return "comp_offset_mv";
            10: return "sigma_samp_uv";
            11: return "sigma_track_uv";
            12: return "sigma_amp_uv";
            default: return "";
        endcase
    endfunction

    task automatic read_params(input string path);
        integer fd, lineno, seen;
        string  line, key, val;
        real    x;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "selra_afe: cannot open parameter file %s", path);
        seen    = 0;
        lineno  = 0;
        n_steps = 0;
        n_ota   = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            split_line(line);
            if (n_words == 0) continue;
            key = words[0];

            // step and OTA records
            if (key == "step") begin
                if (n_words != 5 || !is_number(words[1]) || !is_number(words[4]) ||
                    !(words[2] == "1" || words[2] == "+1" || words[2] == "-1") ||
                    !(words[3] == "0" || words[3] == "1"))
                    $fatal(1, "selra_afe: %s line %0d: step needs Y D(+1/-1) FIRST(0/1) Y1", path, lineno);
                if (n_steps == NMAX) $fatal(1, "selra_afe: %s: more than %0d steps", path, NMAX);
                step_y[n_steps]  = to_real(words[1]);
                step_d[n_steps]  = (words[2] == "-1") ? -1 : 1;
                step_f[n_steps]  = (words[3] == "1");
                step_y1[n_steps] = to_real(words[4]);
                n_steps++;
                continue;
            end
            if (key == "ota") begin
                if (n_words != 3 || !is_number(words[1]) || !is_number(words[2]))
                    $fatal(1, "selra_afe: %s line %0d: ota needs VO VI", path, lineno);
                if (n_ota == NMAX) $fatal(1, "selra_afe: %s: more than %0d OTA points", path, NMAX);
                ota_vo[n_ota] = to_real(words[1]);
                ota_vi[n_ota] = to_real(words[2]);
                n_ota++;
                continue;
            end

            // scalar keys, each once
            begin
                int k;
                k = -1;
                for (int i = 0; i < 13; i++) if (key == key_name(i)) k = i;
                if (k < 0)        $fatal(1, "selra_afe: %s line %0d: unknown key '%s'", path, lineno, key);
                if (seen[k])      $fatal(1, "selra_afe: %s line %0d: key '%s' repeated", path, lineno, key);
                if (n_words != 2) $fatal(1, "selra_afe: %s line %0d: '%s' takes one value", path, lineno, key);
                seen[k] = 1'b1;
                if (k == 0) begin
                    corner = words[1];
                end else if (k == 1) begin
                    if (!is_integer(words[1])) $fatal(1, "selra_afe: %s line %0d: sample '%s' is no integer", path, lineno, words[1]);
                    val = words[1];
                    void'($sscanf(val, "%d", sample));
                end else begin
                    if (!is_number(words[1])) $fatal(1, "selra_afe: %s line %0d: '%s' is no number", path, lineno, words[1]);
                    x = to_real(words[1]);
                    case (k)
                        2:  vref        = x;
                        3:  beta_eff    = x;
                        4:  p           = x;
                        5:  phase_ns    = x;
                        6:  slew_step_v = x;
                        7:  slew_ns     = x;
                        8:  tau_ns      = x;
                        9:  comp_offset = x * 1e-3;
                        10: sigma_samp  = x * 1e-6;
                        11: sigma_track = x * 1e-6;
                        12: sigma_amp   = x * 1e-6;
                    endcase
                end
            end
        end
        $fclose(fd);

        // completeness and ranges
        for (int i = 0; i < 13; i++)
            if (!seen[i]) $fatal(1, "selra_afe: %s: key '%s' missing", path, key_name(i));
        if (n_steps < 5) $fatal(1, "selra_afe: %s: %0d steps, at least 5 needed", path, n_steps);
        if (n_ota < 9)   $fatal(1, "selra_afe: %s: %0d OTA points, at least 9 needed", path, n_ota);
        for (int i = 1; i < n_ota; i++)
            if (!(ota_vo[i] > ota_vo[i-1]) || !(ota_vi[i] > ota_vi[i-1]))
                $fatal(1, "selra_afe: %s: OTA table not ascending at point %0d", path, i);
        if (!(vref > 0.0) || !(phase_ns > 0.0) || !(slew_step_v > 0.0) || !(tau_ns > 0.0) ||
            slew_ns < 0.0 || p < 0.0 || sigma_samp < 0.0 || sigma_track < 0.0 || sigma_amp < 0.0)
            $fatal(1, "selra_afe: %s: a value is out of range", path);

        for (int i = 0; i < n_ota - 1; i++) ota_sl[i] = (ota_vi[i+1] - ota_vi[i]) / (ota_vo[i+1] - ota_vo[i]);

        // slew rate of the stretched step
        sr = slew_step_v / (slew_ns + tau_ns);
    endtask

    // ------------------------------------------------------------------
    // OTA transfer
    // ------------------------------------------------------------------

    // segment of v: points lo and lo + 1, the end segments extended
    function automatic integer ota_seg(input real v);
        integer lo, hi, mid;
        lo = 0;
        hi = n_ota - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if (v < ota_vo[mid]) hi = mid;
            else                 lo = mid;
        end
        return lo;
    endfunction

    // G(v), linear between points
    function automatic real ota_g(input real v);
        integer s;
        if (!use_ota) return 0.0;
        s = ota_seg(v);
        return ota_vi[s] + ota_sl[s] * (v - ota_vo[s]);
    endfunction

    // ------------------------------------------------------------------
    // Stage
    // ------------------------------------------------------------------

    // charge on X, normalised to Cf: ys is what Cs tracked, dv = D Vref
    //   y' = y + (beta_c - 1)(ys - h_k dv) - (beta_c + p) G(y') + (1 + p) G(y) + c0
    function automatic real charge_step(input real y, input real ys, input real dv, input real bc,
                                        input real hk, input real off);
        real    rhs, x, xn, k;
        integer s;
        k   = bc + p;
        rhs = y + (bc - 1.0) * (ys - hk * dv) + (1.0 + p) * ota_g(y) + off;

        // x + k G(x) = rhs, solved on one segment of G at a time; G ascends, so the segments'
        // solutions move towards the one that lies on its own segment
        if (!use_ota) return rhs;
        x = rhs;
        for (int i = 0; i < 30; i++) begin
            s  = ota_seg(x);
            xn = (rhs - k * (ota_vi[s] - ota_sl[s] * ota_vo[s])) / (1.0 + k * ota_sl[s]);
            if (ota_seg(xn) == s) return xn;
            x = xn;
        end
        $fatal(1, "selra_afe: no solution of the stage equation at y = %g", y);
        return x;
    endfunction

    // slewing, then the linear tail, over the amplify phase
    function automatic real settle(input real y, input real yt);
        real a, ts, rem;
        if (!use_settle) return yt;
        a  = (yt > y) ? yt - y : y - yt;
        ts = (a - sr * tau_ns) / sr;
        if (ts < 0.0) ts = 0.0;
        if (ts >= phase_ns) rem = a - sr * phase_ns;
        else                rem = ((a < sr * tau_ns) ? a : sr * tau_ns) * $exp(-(phase_ns - ts) / tau_ns);
        return (yt > y) ? yt - rem : yt + rem;
    endfunction

    function automatic real stage(input real y, input real ys, input integer d, input bit first,
                                  input real bc, input real off, input real hl, input real hf);
        return settle(y, charge_step(y, ys, d * vref, bc, first ? hf : hl, off));
    endfunction

    // ------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------

    function automatic real gauss(input real sigma);
        if (!noise_on || sigma == 0.0) return 0.0;
        return sigma * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // ------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------

    real    y  = 0.0;                       // residue held on Cf
    real    ys = 0.0;                       // what phi1 left on Cs
    bit     first  = 1'b0;
    bit     in_cal = 1'b0;
    integer dk;
    real    yn;

    // cal-mode steps: held input, held output, decision, first step
    integer log_n  = 0;
    real    log_y  [0:LOGMAX-1];
    real    log_y1 [0:LOGMAX-1];
    integer log_d  [0:LOGMAX-1];
    bit     log_f  [0:LOGMAX-1];

    initial q = 1'b0;

    // phi1 ends just after the falling edge: sample, track or clear Cs
    always @(negedge clk) if (run1) begin
        if (samp1) begin
            ys     = (cal1 ? 0.0 : vin) + gauss(sigma_samp);
            in_cal = cal1;
        end else if (step1) begin
            ys = y + gauss(sigma_track);
        end else begin
            ys = 0.0;
        end
    end

    // phi2 ends just after the rising edge, where the strobe leads it
    always @(posedge clk) if (run2) begin
        if (step2) begin
            dk = d2 ? 1 : -1;
            yn = stage(y, ys, dk, first, beta_c, c0, h, h1) + gauss(sigma_amp);
            if (in_cal && log_n < LOGMAX) begin
                log_y[log_n]  = y;
                log_y1[log_n] = yn;
                log_d[log_n]  = dk;
                log_f[log_n]  = first;
                log_n++;
            end
            y     = yn;
            first = 1'b0;
        end else if (rst2) begin
            y     = 0.0;
            first = 1'b0;
        end else begin
            // transfer: its finite gain is a linear gain error of the converter, left out
            y     = ys;
            first = 1'b1;
        end
        q <= (y + comp_offset > 0.0);
    end

    // ------------------------------------------------------------------
    // Least squares
    // ------------------------------------------------------------------

    // normal equations, n unknowns: ls_a (row major), ls_r; result in ls_x
    real ls_a [0:15];
    real ls_r [0:3];
    real ls_x [0:3];

    task automatic ls_clear();
        for (int i = 0; i < 16; i++) ls_a[i] = 0.0;
        for (int i = 0; i < 4; i++) ls_r[i] = 0.0;
    endtask

    task automatic ls_add(input integer n, input real r0, input real r1, input real r2, input real r3,
                          input real target);
        real row [0:3];
        row[0] = r0; row[1] = r1; row[2] = r2; row[3] = r3;
        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++) ls_a[4*i+j] = ls_a[4*i+j] + row[i] * row[j];
            ls_r[i] = ls_r[i] + row[i] * target;
        end
    endtask

    // Gaussian elimination with partial pivoting
    task automatic ls_solve(input integer n, input string what);
        integer pv;
        real    f, t, s;
        for (int k = 0; k < n; k++) begin
            pv = k;
            for (int i = k + 1; i < n; i++)
                if (absr(ls_a[4*i+k]) > absr(ls_a[4*pv+k])) pv = i;
            if (absr(ls_a[4*pv+k]) < 1e-15) $fatal(1, "selra_afe: %s: the fit is singular", what);
            if (pv != k) begin
                for (int j = 0; j < n; j++) begin
                    t = ls_a[4*k+j]; ls_a[4*k+j] = ls_a[4*pv+j]; ls_a[4*pv+j] = t;
                end
                t = ls_r[k]; ls_r[k] = ls_r[pv]; ls_r[pv] = t;
            end
            for (int i = k + 1; i < n; i++) begin
                f = ls_a[4*i+k] / ls_a[4*k+k];
                for (int j = k; j < n; j++) ls_a[4*i+j] = ls_a[4*i+j] - f * ls_a[4*k+j];
                ls_r[i] = ls_r[i] - f * ls_r[k];
            end
        end
        for (int i = n - 1; i >= 0; i--) begin
            s = ls_r[i];
            for (int j = i + 1; j < n; j++) s = s - ls_a[4*i+j] * ls_x[j];
            ls_x[i] = s / ls_a[4*i+i];
        end
    endtask

    // ------------------------------------------------------------------
    // Stage fit to the recorded steps
    // ------------------------------------------------------------------

    // Gauss-Newton on beta_c, c0, h, h1 with the whole stage (G, p, settling); central differences
    task automatic fit_stage();
        real    x [0:3];
        real    xp [0:3];
        real    jac [0:3];
        real    r, e, ss, dmax;
        bit     keep_ota, keep_settle, done;
        integer pass;
        keep_ota    = use_ota;
        keep_settle = use_settle;
        use_ota     = 1'b1;
        use_settle  = 1'b1;
        x[0] = 11.0 / 6.0; x[1] = 0.0; x[2] = 1.0; x[3] = 1.0;
        done = 1'b0;
        for (pass = 0; pass < 20 && !done; pass++) begin
            ls_clear();
            for (int i = 0; i < n_steps; i++) begin
                r = step_y1[i] - stage(step_y[i], step_y[i], step_d[i], step_f[i], x[0], x[1], x[2], x[3]);
                for (int k = 0; k < 4; k++) begin
                    for (int m = 0; m < 4; m++) xp[m] = x[m];
                    xp[k] = x[k] + 1e-6;
                    e = stage(step_y[i], step_y[i], step_d[i], step_f[i], xp[0], xp[1], xp[2], xp[3]);
                    xp[k] = x[k] - 1e-6;
                    jac[k] = (e - stage(step_y[i], step_y[i], step_d[i], step_f[i], xp[0], xp[1], xp[2], xp[3])) / 2e-6;
                end
                ls_add(4, jac[0], jac[1], jac[2], jac[3], r);
            end
            ls_solve(4, "stage fit");
            dmax = 0.0;
            for (int k = 0; k < 4; k++) begin
                x[k] = x[k] + ls_x[k];
                if (absr(ls_x[k]) > dmax) dmax = absr(ls_x[k]);
            end
            if (dmax < 1e-9) done = 1'b1;
        end
        if (!done) $fatal(1, "selra_afe: stage fit: update still %g after 20 passes", dmax);

        ss = 0.0;
        for (int i = 0; i < n_steps; i++) begin
            e  = step_y1[i] - stage(step_y[i], step_y[i], step_d[i], step_f[i], x[0], x[1], x[2], x[3]);
            ss = ss + e * e;
        end
        fit_beta_c = x[0];
        fit_c0     = x[1];
        fit_h      = x[2];
        fit_h1     = x[3];
        fit_rms    = $sqrt(ss / n_steps);
        use_ota    = keep_ota;
        use_settle = keep_settle;
    endtask

    // ------------------------------------------------------------------
    // Stage variants
    // ------------------------------------------------------------------

    // 0 designed, 1 fitted with an ideal OTA and full settling, 2 with G, 3 with settling too
    task automatic set_variant(input integer v);
        if (v == 0) begin
            beta_c = 11.0 / 6.0; c0 = 0.0; h = 1.0; h1 = 1.0; p = 0.0;
        end else begin
            beta_c = fit_beta_c; c0 = fit_c0; h = fit_h; h1 = fit_h1;
        end
        use_ota    = (v >= 2);
        use_settle = (v >= 3);
    endtask

    // ------------------------------------------------------------------
    // Line y' = b y + c + g D
    // ------------------------------------------------------------------

    // over the model stage at the recorded steps' inputs: mdac_step's beta_eff
    task automatic line_of_steps(output real b);
        ls_clear();
        for (int i = 0; i < n_steps; i++)
            ls_add(3, step_y[i], 1.0, step_d[i], 0.0,
                   stage(step_y[i], step_y[i], step_d[i], step_f[i], beta_c, c0, h, h1));
        ls_solve(3, "line of the recorded steps");
        b = ls_x[0];
    endtask

    // over the cal-mode steps that this stage took, first steps left out
    task automatic line_of_log(output real b);
        integer n;
        n = 0;
        ls_clear();
        for (int i = 0; i < log_n; i++) if (!log_f[i]) begin
            ls_add(3, log_y[i], 1.0, log_d[i], 0.0, log_y1[i]);
            n++;
        end
        if (n < 3) $fatal(1, "selra_afe: %0d cal-mode steps for the line", n);
        ls_solve(3, "line of the cal-mode steps");
        b = ls_x[0];
    endtask

endmodule
