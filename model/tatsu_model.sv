// Tatsu track-and-hold: real-number model of the whole IP at one corner.
//
// The pins are the IP's, with the analog ones as reals. Every parameter of
// the equations comes from the characterisation file that benches/model.tcl
// writes at a corner; none is typed in here. The file's lines are
//   # comment
//   scalar NAME VALUE
//   table NAME COUNT      followed by COUNT lines "X Y", X rising
//   grid NAME NX NY       followed by NX*NY lines "X Y Z", Y varying fastest
//
// Track (CLK high). A rising CLK edge with HOLD low starts a track phase,
// t_track after the edge; with HOLD high it starts none and the hold goes on.
// Each bottom plate follows its input pin through the bench's source
// resistance R_source and the on-resistance of S1 at the plate's level:
//   C_track dv/dt = (vin - v) / (R_source + Ron(v))
// integrated with an exponential step that is exact for a ramp input, the
// input moving linearly from one change to the next.
// Sample. At the fall of G1E, t_sample after the fall of CLK, the top plates
// are cut off and the differential bottom-plate voltage vs is the sample.
// Hold. From the rise of G2, t_hold after the fall of CLK, the output moves
// from zero (S4 shorted it in track) towards the value v that solves
//   v = vs + ped(vs, vprev) - e(v) / beta,   e(v) = integral from 0 to v of dv' / A(v')
// where A is the OTA's open-loop gain against its differential output and
// beta the hold feedback factor. The pedestal ped, offset included, depends
// on the sample and on the previous held output vprev, because the OTA's first
// stage is not reset in track and carries the previous hold into the charge
// that the top plates sample. The held value drifts at the droop rate DROOP
// from the sample time t_s for as long as the hold lasts, stretched holds
// included:
//   v_final(t) = v + DROOP (t - t_s)
// The output moves at most at the slew rate, and otherwise as one pole at the
// loop's unity-gain frequency f_loop:
//   dv/dt = max(-SR, min(SR, 2 pi f_loop (v_final - v)))
// In track the outputs sit at the held common mode.

`timescale 1ns / 1fs

module tatsu_model #(
    parameter CHAR_FILE = "tatsu_char.txt",   // characterisation file of one corner
    parameter real TICK = 5.0,                // longest step when the inputs stand still, ns
    parameter real DROOP = 0.0                // drift of the held differential output, V/s
) (
    input real VDD,
    input real VSS,
    input wire CLK,
    input wire HOLD,
    input real IBIAS,
    input real INP,
    input real INN,
    output real OUTP,
    output real OUTN
);

    localparam int MAXPOINTS = 64;

    // scalars of the characterisation file
    real vdd_char, rsource, c_track, beta, slew, f_loop, t_sample, t_hold, t_track, vocm;

    // tables: on-resistance of S1 against its input level, and the OTA's
    // open-loop gain against its differential output with e(v) at its points
    localparam int RON = 0, GAIN = 1;
    real tx[2][MAXPOINTS], ty[2][MAXPOINTS];
    int tn[2];
    real e_at[MAXPOINTS];

    // grid of the pedestal against the sample (x) and the previous held output (y)
    localparam int GRIDMAX = 16;
    real px[GRIDMAX], py[GRIDMAX], pz[GRIDMAX][GRIDMAX];
    int pnx, pny;

    // a scalar that the file has not set yet
    localparam real UNSET = -1.0e31;

    // state
    real vbp, vbn;          // bottom plates
    real inp_last, inn_last;
    real t_last;            // time of the last integration step, ns
    real vout;              // differential output
    real v_prev;            // the output at the end of the last hold
    real v_final;           // value that the hold settles to
    real v_settled;         // v_final at the sample, before any droop
    real t_held;            // time of the last sample taken, ns
    real t_sample_at;       // time of a sample not taken yet, ns
    bit tracking, holding, sample_due;

    // ------------------------------------------------------------------
    // characterisation file

    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    task automatic fatal_char(input string message);
        $display("tatsu_model: ERROR: %s: %s", CHAR_FILE, message);
        $fatal(1);
    endtask

    task automatic read_char;
        int fd, count, line_number, points, nx, ny;
        string line, word, name, extra;
        real value, x, y, z;
        int tab;

        vdd_char = UNSET; rsource = UNSET; c_track = UNSET; beta = UNSET; slew = UNSET; f_loop = UNSET;
        t_sample = UNSET; t_hold = UNSET; t_track = UNSET; vocm = UNSET;
        tn[RON] = 0; tn[GAIN] = 0; pnx = 0; pny = 0;

        fd = $fopen(CHAR_FILE, "r");
        if (fd == 0) fatal_char("cannot open the characterisation file");
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            word = "";
            count = $sscanf(line, "%s", word);
            if (count < 1 || word.len() == 0 || word.substr(0, 0) == "#") continue;
            if (word == "scalar") begin
                extra = "";
                count = $sscanf(line, "%s %s %f %s", word, name, value, extra);
                if (count != 3 || !finite(value))
                    fatal_char($sformatf("line %0d: expected 'scalar NAME VALUE'", line_number));
                if (name == "vdd_v") vdd_char = value;
                else if (name == "rsource_ohm") rsource = value;
                else if (name == "c_track_f") c_track = value;
                else if (name == "beta") beta = value;
                else if (name == "slew_v_per_s") slew = value;
                else if (name == "f_loop_hz") f_loop = value;
                else if (name == "t_sample_s") t_sample = value;
                else if (name == "t_hold_s") t_hold = value;
                else if (name == "t_track_s") t_track = value;
                else if (name == "vocm_v") vocm = value;
                else fatal_char($sformatf("line %0d: unknown scalar %s", line_number, name));
            end else if (word == "table") begin
                extra = "";
                count = $sscanf(line, "%s %s %d %s", word, name, points, extra);
                if (count != 3 || points < 2 || points > MAXPOINTS)
                    fatal_char($sformatf("line %0d: expected 'table NAME COUNT' with 2 to %0d points",
                                         line_number, MAXPOINTS));
                if (name == "ron_ohm") tab = RON;
                else if (name == "gain") tab = GAIN;
                else fatal_char($sformatf("line %0d: unknown table %s", line_number, name));
                for (int i = 0; i < points; i++) begin
                    if ($fgets(line, fd) <= 0)
                        fatal_char($sformatf("table %s ends after %0d of %0d points", name, i, points));
                    line_number++;
                    extra = "";
                    count = $sscanf(line, "%f %f %s", x, y, extra);
                    if (count != 2 || !finite(x) || !finite(y))
                        fatal_char($sformatf("line %0d: table %s needs 'X Y' at point %0d",
                                             line_number, name, i + 1));
                    if (i > 0 && x <= tx[tab][i - 1])
                        fatal_char($sformatf("line %0d: table %s does not rise in X", line_number, name));
                    tx[tab][i] = x;
                    ty[tab][i] = y;
                end
                tn[tab] = points;
            end else if (word == "grid") begin
                extra = "";
                count = $sscanf(line, "%s %s %d %d %s", word, name, nx, ny, extra);
                if (count != 4 || nx < 2 || ny < 2 || nx > GRIDMAX || ny > GRIDMAX)
                    fatal_char($sformatf("line %0d: expected 'grid NAME NX NY' with 2 to %0d each",
                                         line_number, GRIDMAX));
                if (name != "pedestal_v")
                    fatal_char($sformatf("line %0d: unknown grid %s", line_number, name));
                for (int i = 0; i < nx * ny; i++) begin
                    if ($fgets(line, fd) <= 0)
                        fatal_char($sformatf("grid %s ends after %0d of %0d points", name, i, nx * ny));
                    line_number++;
                    extra = "";
                    count = $sscanf(line, "%f %f %f %s", x, y, z, extra);
                    if (count != 3 || !finite(x) || !finite(y) || !finite(z))
                        fatal_char($sformatf("line %0d: grid %s needs 'X Y Z' at point %0d",
                                             line_number, name, i + 1));
                    if (i % ny == 0) begin
                        if (i > 0 && x <= px[i / ny - 1])
                            fatal_char($sformatf("line %0d: grid %s does not rise in X", line_number, name));
                        px[i / ny] = x;
                    end else if (x != px[i / ny]) begin
                        fatal_char($sformatf("line %0d: grid %s changes X inside a row", line_number, name));
                    end
                    if (i < ny) begin
                        if (i > 0 && y <= py[i - 1])
                            fatal_char($sformatf("line %0d: grid %s does not rise in Y", line_number, name));
                        py[i] = y;
                    end else if (y != py[i % ny]) begin
                        fatal_char($sformatf("line %0d: grid %s has another Y at point %0d",
                                             line_number, name, i + 1));
                    end
                    pz[i / ny][i % ny] = z;
                end
                pnx = nx;
                pny = ny;
            end else begin
                fatal_char($sformatf("line %0d: cannot read '%s'", line_number, word));
            end
        end
        $fclose(fd);

        if (vdd_char == UNSET || rsource == UNSET || c_track == UNSET || beta == UNSET || slew == UNSET
            || f_loop == UNSET || t_sample == UNSET || t_hold == UNSET || t_track == UNSET || vocm == UNSET)
            fatal_char("a scalar is missing");
        if (tn[RON] == 0 || tn[GAIN] == 0 || pnx == 0) fatal_char("a table or the pedestal grid is missing");
        for (int i = 0; i < tn[RON]; i++)
            if (ty[RON][i] <= 0.0) fatal_char("ron_ohm must be positive");
        for (int i = 0; i < tn[GAIN]; i++)
            if (ty[GAIN][i] <= 0.0) fatal_char("gain must be positive");
        if (rsource < 0.0) fatal_char("rsource_ohm must not be negative");
        if (c_track <= 0.0 || beta <= 0.0 || beta > 1.0 || slew <= 0.0 || f_loop <= 0.0)
            fatal_char("c_track_f, slew_v_per_s and f_loop_hz must be positive and beta in (0, 1]");
        if (t_sample <= 0.0 || t_hold <= t_sample || t_track <= 0.0)
            fatal_char("the delays must be positive with t_hold after t_sample");
        if (tx[GAIN][0] > 0.0 || tx[GAIN][tn[GAIN] - 1] < 0.0)
            fatal_char("the gain table must span zero output");
    endtask

    // ------------------------------------------------------------------
    // tables

    // linear interpolation in a table. A figure from beyond its ends would not
    // be a characterised one, so a look-up there stops the model.
    function automatic real lookup(input int t, input real x);
        int i, n;
        string name;
        n = tn[t];
        if (x < tx[t][0] || x > tx[t][n - 1]) begin
            name = t == RON ? "ron_ohm" : "gain";
            $fatal(1, "tatsu_model: ERROR: %s: %s at %g lies outside the table, %g to %g",
                   CHAR_FILE, name, x, tx[t][0], tx[t][n - 1]);
        end
        i = 0;
        while (i < n - 2 && x > tx[t][i + 1]) i++;
        return ty[t][i] + (ty[t][i + 1] - ty[t][i]) * (x - tx[t][i]) / (tx[t][i + 1] - tx[t][i]);
    endfunction

    // bilinear interpolation in the pedestal grid
    function automatic real pedestal(input real x, input real y);
        int i, j;
        real fx, fy;
        if (x < px[0] || x > px[pnx - 1] || y < py[0] || y > py[pny - 1])
            $fatal(1, {"tatsu_model: ERROR: %s: pedestal_v at sample %g after %g lies outside the grid, ",
                       "%g to %g by %g to %g"}, CHAR_FILE, x, y, px[0], px[pnx - 1], py[0], py[pny - 1]);
        i = 0;
        while (i < pnx - 2 && x > px[i + 1]) i++;
        j = 0;
        while (j < pny - 2 && y > py[j + 1]) j++;
        fx = (x - px[i]) / (px[i + 1] - px[i]);
        fy = (y - py[j]) / (py[j + 1] - py[j]);
        return (1.0 - fx) * ((1.0 - fy) * pz[i][j] + fy * pz[i][j + 1])
               + fx * ((1.0 - fy) * pz[i + 1][j] + fy * pz[i + 1][j + 1]);
    endfunction

    // e at each gain point, with 1/A linear between points and e(0) = 0
    task automatic integrate_gain;
        real e_zero;
        e_at[0] = 0.0;
        for (int i = 1; i < tn[GAIN]; i++)
            e_at[i] = e_at[i - 1]
                      + (tx[GAIN][i] - tx[GAIN][i - 1]) * (1.0 / ty[GAIN][i - 1] + 1.0 / ty[GAIN][i]) / 2.0;
        e_zero = e_of(0.0);
        for (int i = 0; i < tn[GAIN]; i++) e_at[i] -= e_zero;
    endtask

    // OTA input beyond its offset that holds the output at v
    function automatic real e_of(input real v);
        int i;
        real a_v;
        a_v = lookup(GAIN, v);
        i = 0;
        while (i < tn[GAIN] - 2 && v > tx[GAIN][i + 1]) i++;
        return e_at[i] + (v - tx[GAIN][i]) * (1.0 / ty[GAIN][i] + 1.0 / a_v) / 2.0;
    endfunction

    // the held value that the hold loop settles to
    function automatic real settled(input real vs, input real vprev);
        real target, v;
        target = vs + pedestal(vs, vprev);
        v = target;
        for (int k = 0; k < 30; k++) v = target - e_of(v) / beta;
        return v;
    endfunction

    // ------------------------------------------------------------------
    // time steps

    // bottom plate over h ns, with its input moving linearly from a to b
    function automatic real track_step(input real v, input real a, input real b, input real h);
        real tau, slope, decay;
        tau = (rsource + lookup(RON, v)) * c_track * 1.0e9;
        slope = (b - a) / h;
        decay = $exp(-h / tau);
        return b - tau * slope + (v - a + tau * slope) * decay;
    endfunction

    // hold output over h ns
    function automatic real hold_step(input real v, input real h);
        real rate, w, step;
        w = 2.0 * 3.141592653589793 * f_loop * 1.0e-9;
        rate = w * (v_final - v);
        step = slew * 1.0e-9 * h;
        if (rate * h > step) return v + step;
        if (rate * h < -step) return v - step;
        return v_final + (v - v_final) * $exp(-w * h);
    endfunction

    // bring the state up to now in one step from the last input change or
    // tick; a sample that fell inside the step is taken at its own time, with
    // the inputs interpolated there
    task automatic advance;
        real h, f, sp, sn;
        h = $realtime - t_last;
        if (h <= 0.0) begin
            // a change in the same instant as the last step is a jump
            inp_last = INP;
            inn_last = INN;
            return;
        end
        if (sample_due && tracking) begin
            f = (t_sample_at - t_last) / h;
            sp = inp_last + (INP - inp_last) * f;
            sn = inn_last + (INN - inn_last) * f;
            if (t_sample_at > t_last) begin
                vbp = track_step(vbp, inp_last, sp, t_sample_at - t_last);
                vbn = track_step(vbn, inn_last, sn, t_sample_at - t_last);
            end
            tracking = 0;
            v_settled = settled(vbp - vbn, v_prev);
            t_held = t_sample_at;
        end
        sample_due = 0;
        if (tracking) begin
            vbp = track_step(vbp, inp_last, INP, h);
            vbn = track_step(vbn, inn_last, INN, h);
        end
        // the target is taken at the end of the step, which is off by DROOP
        // times one step, 5 uV at 1 kV/s with the inputs still
        v_final = v_settled + DROOP * ($realtime - t_held) * 1.0e-9;
        if (holding) vout = hold_step(vout, h);
        t_last = $realtime;
        inp_last = INP;
        inn_last = INN;
    endtask

    task automatic drive;
        OUTP = vocm + vout / 2.0;
        OUTN = vocm - vout / 2.0;
    endtask

    initial begin
        read_char();
        integrate_gain();
        tracking = 0;
        holding = 0;
        sample_due = 0;
        vout = 0.0;
        v_prev = 0.0;
        v_final = 0.0;
        v_settled = 0.0;
        t_held = 0.0;
        t_last = 0.0;
        inp_last = INP;
        inn_last = INN;
        vbp = INP;
        vbn = INN;
        drive();
    end

    // the model holds only at the supply that it was characterised at
    initial begin
        #1;
        if (VDD - VSS < vdd_char - 0.005 || VDD - VSS > vdd_char + 0.005) begin
            $display("tatsu_model: ERROR: supply %g V, characterised at %g V", VDD - VSS, vdd_char);
            $fatal(1);
        end
    end

    // the inputs move linearly from one change to the next
    always @(INP or INN) begin
        advance();
        drive();
    end

    // with the inputs standing still, a step every TICK keeps the outputs moving
    always #(TICK) begin
        if ($realtime - t_last >= TICK) begin
            advance();
            drive();
        end
    end

    // S1 and S2 close, S3 opens and S4 shorts the outputs, unless HOLD
    // stretches the hold over this cycle
    always @(posedge CLK) begin
        if (HOLD !== 1'b0 && HOLD !== 1'b1) begin
            $display("tatsu_model: ERROR: HOLD is %b at a rising edge of CLK", HOLD);
            $fatal(1);
        end
        if (!HOLD) begin
            #(t_track * 1.0e9);
            advance();
            v_prev = vout;
            holding = 0;
            tracking = 1;
            vbp = OUTP;
            vbn = OUTN;
            vout = 0.0;
            drive();
        end
    end

    // the fall of G1E takes the sample, at the next step, which knows where
    // the inputs went
    always @(negedge CLK) begin
        #(t_sample * 1.0e9);
        sample_due = 1;
        t_sample_at = $realtime;
    end

    // the rise of G2 starts the hold
    always @(negedge CLK) begin
        #(t_hold * 1.0e9);
        advance();
        holding = 1;
    end

endmodule
