`timescale 1ns/1ps

package felbiquad_model_pkg;

    localparam int  CODES = 64;
    localparam real PI    = 3.14159265358979323846;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // plain decimal or exponent notation, nothing else
    function automatic bit is_number(string word);
        int position = 0, digits = 0, exponent_digits = 0;
        if (position < word.len() && (word[position] == "+" || word[position] == "-"))
            position++;
        while (position < word.len() && is_digit(word[position])) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-"))
                position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == word.len();
    endfunction

    function automatic bit is_whole(string word);
        if (word.len() == 0)
            return 1'b0;
        foreach (word[position])
            if (!is_digit(word[position]))
                return 1'b0;
        return 1'b1;
    endfunction

    // whitespace-separated words of a line, up to a comment
    function automatic void split_words(input string line, output string words[$]);
        string word = "";
        words.delete();
        foreach (line[position]) begin
            if (line[position] == "#")
                break;
            if (line[position] == " " || line[position] == "\t" || line[position] == "\n"
                || line[position] == "\r") begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(line[position])};
            end
        end
        if (word.len() > 0)
            words.push_back(word);
    endfunction

    class felbiquad_parameters;
        string path;
        int    code;
        real   g1[CODES];
        real   vtune[CODES];
        real   g3, k2, g1_cm_slope, g_cm_in, go;
        real   g_cm1, g_cm2;
        real   k2_node1, k4_node1, k2_node2, k4_node2;
        real   cm_rest1, cm_rest2;
        real   c1_diff, c2_diff, c1_cm, c2_cm;
        real   excess_phase_deg, noise_density;
        real   delay_in_rise, delay_in_fall, delay_out_rise, delay_out_fall;
        bit    has_thd_transistor;
        real   thd_transistor_dbc;

        local real value[string];

        local function bit known(string name);
            string scalars[$] = '{"code", "g3", "k2", "g1_cm_slope", "g_cm_in", "go", "g_cm1",
                                  "g_cm2", "k2_node1", "k4_node1", "k2_node2", "k4_node2", "cm_rest1",
                                  "cm_rest2", "c1_diff", "c2_diff", "c1_cm", "c2_cm",
                                  "excess_phase_deg", "noise_density", "delay_in_rise",
                                  "delay_in_fall", "delay_out_rise", "delay_out_fall",
                                  "thd_transistor_dbc"};
            foreach (scalars[index])
                if (name == scalars[index])
                    return 1'b1;
            for (int number = 0; number < CODES; number++)
                if (name == $sformatf("g1_%0d", number) || name == $sformatf("vtune_%0d", number))
                    return 1'b1;
            return 1'b0;
        endfunction

        local function string take(string name, output real result);
            result = 0.0;
            if (!value.exists(name))
                return $sformatf("%s: no value for %s", path, name);
            result = value[name];
            return "";
        endfunction

        local function string positive(string name, real number);
            if (!(number > 0.0))
                return $sformatf("%s: %s must be positive, not %g", path, name, number);
            return "";
        endfunction

        local function string not_negative(string name, real number);
            if (!(number >= 0.0))
                return $sformatf("%s: %s must not be negative, not %g", path, name, number);
            return "";
        endfunction

        // empty on success, otherwise what is wrong with the file
        function string read(string file_name);
            string line, words[$], error, checks[$];
            int    file, line_number = 0;
            real   number;

            path = file_name;
            value.delete();
            has_thd_transistor = 1'b0;
            thd_transistor_dbc = 0.0;

            file = $fopen(file_name, "r");
            if (file == 0)
                return $sformatf("%s: cannot open the parameter file", file_name);
            while ($fgets(line, file) > 0) begin
                line_number++;
                split_words(line, words);
                if (words.size() == 0)
                    continue;
                if (words.size() != 2 || !is_number(words[1])) begin
                    $fclose(file);
                    return $sformatf("%s:%0d: expected `name value`, got `%s`", file_name,
                                     line_number, line.substr(0, line.len() - 2));
                end
                if (!known(words[0])) begin
                    $fclose(file);
                    return $sformatf("%s:%0d: unknown name %s", file_name, line_number, words[0]);
                end
                if (value.exists(words[0])) begin
                    $fclose(file);
                    return $sformatf("%s:%0d: %s given twice", file_name, line_number, words[0]);
                end
                number = words[1].atoreal();
                if (number != number || number > 1.0e300 || number < -1.0e300) begin
                    $fclose(file);
                    return $sformatf("%s:%0d: %s is out of range", file_name, line_number,
                                     words[0]);
                end
                if (words[0] == "code" && !is_whole(words[1])) begin
                    $fclose(file);
                    return $sformatf("%s:%0d: code must be a whole number, not %s", file_name,
                                     line_number, words[1]);
                end
                value[words[0]] = number;
            end
            $fclose(file);

            error = take("code", number);
            if (error != "")
                return error;
            if (number < 0.0 || number > real'(CODES - 1))
                return $sformatf("%s: code %0d is outside 0 to %0d", path, int'(number), CODES - 1);
            code = int'(number);

            for (int index = 0; index < CODES; index++) begin
                error = take($sformatf("g1_%0d", index), g1[index]);
                if (error == "")
                    error = take($sformatf("vtune_%0d", index), vtune[index]);
                if (error == "")
                    error = positive($sformatf("g1_%0d", index), g1[index]);
                if (error != "")
                    return error;
            end

            checks.push_back(take("g3", g3));
            checks.push_back(take("k2", k2));
            checks.push_back(take("g1_cm_slope", g1_cm_slope));
            checks.push_back(take("g_cm_in", g_cm_in));
            checks.push_back(take("go", go));
            checks.push_back(take("g_cm1", g_cm1));
            checks.push_back(take("g_cm2", g_cm2));
            checks.push_back(take("k2_node1", k2_node1));
            checks.push_back(take("k4_node1", k4_node1));
            checks.push_back(take("k2_node2", k2_node2));
            checks.push_back(take("k4_node2", k4_node2));
            checks.push_back(take("cm_rest1", cm_rest1));
            checks.push_back(take("cm_rest2", cm_rest2));
            checks.push_back(take("c1_diff", c1_diff));
            checks.push_back(take("c2_diff", c2_diff));
            checks.push_back(take("c1_cm", c1_cm));
            checks.push_back(take("c2_cm", c2_cm));
            checks.push_back(take("excess_phase_deg", excess_phase_deg));
            checks.push_back(take("noise_density", noise_density));
            checks.push_back(take("delay_in_rise", delay_in_rise));
            checks.push_back(take("delay_in_fall", delay_in_fall));
            checks.push_back(take("delay_out_rise", delay_out_rise));
            checks.push_back(take("delay_out_fall", delay_out_fall));

            checks.push_back(not_negative("go", go));
            checks.push_back(positive("g_cm1", g_cm1));
            checks.push_back(positive("g_cm2", g_cm2));
            checks.push_back(positive("c1_diff", c1_diff));
            checks.push_back(positive("c2_diff", c2_diff));
            checks.push_back(positive("c1_cm", c1_cm));
            checks.push_back(positive("c2_cm", c2_cm));
            checks.push_back(not_negative("noise_density", noise_density));
            checks.push_back(not_negative("delay_in_rise", delay_in_rise));
            checks.push_back(not_negative("delay_in_fall", delay_in_fall));
            checks.push_back(not_negative("delay_out_rise", delay_out_rise));
            checks.push_back(not_negative("delay_out_fall", delay_out_fall));
            checks.push_back(not_negative("excess_phase_deg", excess_phase_deg));
            if (!(excess_phase_deg < 45.0))
                checks.push_back($sformatf("%s: excess_phase_deg %g is not a small lag", path,
                                           excess_phase_deg));
            foreach (checks[index])
                if (checks[index] != "")
                    return checks[index];

            if (value.exists("thd_transistor_dbc")) begin
                has_thd_transistor = 1'b1;
                thd_transistor_dbc = value["thd_transistor_dbc"];
            end
            return "";
        endfunction
    endclass

    // xorshift64* with a splitmix64 seed, Box-Muller pairs
    class gaussian_noise;
        local longint unsigned state;
        local bit              has_spare;
        local real             spare;

        function new(longint unsigned seed);
            longint unsigned mixed = seed + 64'h9E3779B97F4A7C15;
            mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
            mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
            state = mixed ^ (mixed >> 31);
            if (state == 0)
                state = 64'h2545F4914F6CDD1D;
            has_spare = 1'b0;
        endfunction

        // uniform on (0, 1]
        local function real uniform();
            state ^= state >> 12;
            state ^= state << 25;
            state ^= state >> 27;
            return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
        endfunction

        function real sample();
            real radius, angle;
            if (has_spare) begin
                has_spare = 1'b0;
                return spare;
            end
            radius    = $sqrt(-2.0 * $ln(uniform()));
            angle     = 2.0 * PI * uniform();
            spare     = radius * $sin(angle);
            has_spare = 1'b1;
            return radius * $cos(angle);
        endfunction
    endclass

endpackage

module felbiquad_model
    import felbiquad_model_pkg::*;
(
    input  real        tone_amplitude,
    input  real        tone_frequency,
    input  real        in_offset,
    input  real        in_common,
    input  logic [5:0] trim,
    input  logic       trim_en,
    output real        in_diff,
    output real        node1_diff,
    output real        node1_common,
    output real        out_diff,
    output real        out_common,
    output logic       in_sign,
    output logic       out_sign
);

    localparam int GM1 = 0, GM2 = 1, GM3 = 2, GM4 = 3, CELLS = 4;
    localparam int VD1 = 4, VC1 = 5, VD2 = 6, VC2 = 7, STATES = 8;
    localparam int IN = 0, OUT = 1;

    felbiquad_parameters p;
    gaussian_noise       noise_source;
    bit                  loaded = 1'b0;

    // step in ns, changed only between runs
    real step_ns = 100.0;

    // states: each cell's lagged input, then both nodes
    real state[STATES];
    real rate[STATES];
    real decay[STATES], phi1[STATES], phi2[STATES];
    real pole;
    real noise[CELLS];
    real noise_rms;
    real coefficient_step_ns = -1.0;
    real last_ns = 0.0, origin_ns = 0.0;
    event stepped;

    logic level[2];
    int   scheduled[2], applied[2];

    assign in_sign  = trim_en && level[IN];
    assign out_sign = trim_en && level[OUT];

    function automatic string load(string path);
        string error;
        p     = new();
        error = p.read(path);
        if (error != "")
            return error;

        // first-order lag with the cell's excess phase at 10 kHz
        pole = (p.excess_phase_deg > 0.0)
               ? 2.0 * PI * 1.0e4 / $tan(p.excess_phase_deg * PI / 180.0) : 0.0;
        for (int j = GM1; j < CELLS; j++)
            rate[j] = pole;
        rate[VD1] = 0.0;
        rate[VC1] = p.g_cm1 / p.c1_cm;
        rate[VD2] = 0.0;
        rate[VC2] = p.g_cm2 / p.c2_cm;
        coefficient_step_ns = -1.0;
        loaded = 1'b1;
        return "";
    endfunction

    function automatic real tone(real time_ns);
        return in_offset
               + tone_amplitude * $sin(2.0 * PI * tone_frequency * (time_ns - origin_ns) * 1.0e-9);
    endfunction

    // one composite-pair transconductor
    function automatic void transconductor(input real x, input real cm_in, input real vd_out,
                                           input real g1, output real i_diff,
                                           output real i_common);
        i_diff   = g1 * (1.0 + p.g1_cm_slope * cm_in) * x + p.g3 * x * x * x - p.go * vd_out;
        i_common = p.k2 * x * x + p.g_cm_in * cm_in;
    endfunction

    // The cmfb's sense pairs lose gain at the peaks of the node's own swing, so the common mode
    // rises with it. This is the node's even-order current against its own swing.
    function automatic real node_common(input real vd, input real k2_node, input real k4_node);
        return k2_node * vd * vd + k4_node * vd * vd * vd * vd;
    endfunction

    // each state's derivative less its own linear decay
    function automatic void forcing(input real vin, input real z[STATES], output real f[STATES]);
        real u[CELLS], cm_in[CELLS], vd_out[CELLS], i_diff[CELLS], i_common[CELLS];
        real x, g1;
        g1 = p.g1[trim];

        // gm2 and gm4 take node 2 crossed
        u      = '{vin, -z[VD2], z[VD1], -z[VD2]};
        // the nodes rest above vcm by the cmfb's offset
        cm_in  = '{in_common, z[VC2] + p.cm_rest2, z[VC1] + p.cm_rest1, z[VC2] + p.cm_rest2};
        vd_out = '{z[VD1], z[VD1], z[VD2], z[VD2]};

        for (int j = GM1; j < CELLS; j++) begin
            x    = ((pole > 0.0) ? z[j] : u[j]) + noise[j];
            f[j] = pole * u[j];
            transconductor(x, cm_in[j], vd_out[j], g1, i_diff[j], i_common[j]);
        end

        f[VD1] = (i_diff[GM1] + i_diff[GM2]) / p.c1_diff;
        f[VC1] = (i_common[GM1] + i_common[GM2] + node_common(z[VD1], p.k2_node1, p.k4_node1))
                 / p.c1_cm;
        f[VD2] = (i_diff[GM3] + i_diff[GM4]) / p.c2_diff;
        f[VC2] = (i_common[GM3] + i_common[GM4] + node_common(z[VD2], p.k2_node2, p.k4_node2))
                 / p.c2_cm;
    endfunction

    // exponential Runge-Kutta weights, exact on the linear decays however fast
    function automatic void set_coefficients(real dt_ns);
        real h, x, e;
        h = dt_ns * 1.0e-9;
        for (int k = 0; k < STATES; k++) begin
            x = rate[k] * h;
            if (x < 1.0e-4) begin
                decay[k] = 1.0 - x;
                phi1[k]  = h * (1.0 - x / 2.0);
                phi2[k]  = h / 2.0 * (1.0 - x / 3.0);
            end else begin
                e        = $exp(-x);
                decay[k] = e;
                phi1[k]  = (1.0 - e) / rate[k];
                phi2[k]  = (e - 1.0 + x) / (rate[k] * x);
            end
        end
        noise_rms = $sqrt(p.noise_density / (2.0 * h));
        coefficient_step_ns = dt_ns;
    endfunction

    // slicer edge a fixed delay after the interpolated zero crossing
    task automatic slice(input int which, input real v0, input real v1, input real t0_ns,
                         input real t1_ns);
        bit  rising;
        real crossing_ns, delay_s;
        if ((v0 > 0.0) == (v1 > 0.0))
            return;
        rising      = v1 > 0.0;
        crossing_ns = t0_ns + (t1_ns - t0_ns) * v0 / (v0 - v1);
        if (which == IN)
            delay_s = rising ? p.delay_in_rise : p.delay_in_fall;
        else
            delay_s = rising ? p.delay_out_rise : p.delay_out_fall;
        schedule(which, rising, crossing_ns + delay_s * 1.0e9);
    endtask

    // An edge overtaken by a later crossing with a shorter delay is dropped,
    // so the slicer always ends at the level of its latest crossing.
    task automatic schedule(input int which, input logic rising, input real at_ns);
        scheduled[which]++;
        fork
            automatic int   serial = scheduled[which];
            automatic int   slicer = which;
            automatic logic after  = rising;
            automatic real  wait_ns = at_ns - $realtime;
            begin
                if (wait_ns > 0.0)
                    #(wait_ns);
                if (serial > applied[slicer]) begin
                    applied[slicer] = serial;
                    level[slicer]   = after;
                end
            end
        join_none
    endtask

    function automatic void publish();
        in_diff      = tone(last_ns);
        node1_diff   = state[VD1];
        node1_common = state[VC1];
        out_diff     = state[VD2];
        out_common   = state[VC2];
    endfunction

    // rest state at the last step, seed 0 for no noise
    function automatic void restart(int seed);
        foreach (state[k])
            state[k] = 0.0;
        foreach (noise[j])
            noise[j] = 0.0;
        noise_source = null;
        if (seed != 0)
            noise_source = new(longint'(seed));
        origin_ns    = last_ns;
        level[IN]    = tone(last_ns) > 0.0;
        level[OUT]   = 1'b0;
        applied      = scheduled;
        publish();
    endfunction

    task automatic advance();
        real now_ns, dt_ns, vin0, vin1;
        real z0[STATES], a[STATES], f0[STATES], f1[STATES];

        now_ns = $realtime;
        dt_ns  = now_ns - last_ns;
        if (dt_ns != coefficient_step_ns)
            set_coefficients(dt_ns);

        // noise held over the step
        foreach (noise[j])
            noise[j] = (noise_source != null) ? noise_rms * noise_source.sample() : 0.0;

        // predictor
        vin0 = tone(last_ns);
        vin1 = tone(now_ns);
        z0   = state;
        forcing(vin0, z0, f0);
        for (int k = 0; k < STATES; k++)
            a[k] = decay[k] * z0[k] + phi1[k] * f0[k];

        // The decaying states are corrected first and the node voltages then
        // see them corrected. A predicted fast state is only first-order
        // accurate, and the node voltages would carry that into the cutoff.
        forcing(vin1, a, f1);
        for (int k = 0; k < STATES; k++)
            if (rate[k] > 0.0)
                a[k] += phi2[k] * (f1[k] - f0[k]);
        forcing(vin1, a, f1);
        for (int k = 0; k < STATES; k++)
            if (rate[k] == 0.0)
                a[k] += phi2[k] * (f1[k] - f0[k]);
        state = a;

        slice(IN, vin0, vin1, last_ns, now_ns);
        slice(OUT, z0[VD2], state[VD2], last_ns, now_ns);

        last_ns = now_ns;
        publish();
        ->stepped;
    endtask

    initial begin
        level      = '{1'b0, 1'b0};
        scheduled  = '{0, 0};
        applied    = '{0, 0};
        noise      = '{0.0, 0.0, 0.0, 0.0};
        state      = '{default: 0.0};
        in_diff    = 0.0;
        node1_diff = 0.0;
        node1_common = 0.0;
        out_diff   = 0.0;
        out_common = 0.0;
        forever begin
            #(step_ns);
            if (loaded)
                advance();
            else
                last_ns = $realtime;
        end
    end

endmodule
