// Real-number model of the analog path that peak_search calibrates. The load
// tank (L with its series loss, C_par + code x C_unit, and a loss conductance)
// and the input stage's transconductance from the pin give the gain at any
// code and frequency. During calibration the tone's drain current sets the
// level at out, and each hold follows the level that the measured transfer
// gives through one pole, the detector's output resistance and the sampler's
// switch into the hold capacitor, whose time constant follows the level the
// switch passes. A hold thus carries the part of each step that its track
// leaves. The comparator judges the held difference, with any error that the
// holds keep at their hold instants, against the sample's offset in each
// input order. The input stage and the tone follow cap_cmim's scale along
// lines fitted at the corner.
// Parameters come from block simulations at one corner, in a file of
// 'name value' lines named by +model_params=FILE.

`timescale 1ns / 1ps

module naptune_model (
    input  logic [3:0] code,
    input  logic       tone_on,
    input  logic       track_a,
    input  logic       track_b,
    input  logic       swap,
    input  logic       strobe,
    output logic       decide
);

    localparam real PI = 3.141592653589793;
    localparam real TONE_HZ = 2.44e9;
    localparam real STEP_NS = 0.25;
    localparam int  DETECTOR_POINTS = 32;
    localparam real UNSET = -1.0e300;

    // Tank
    real l_tank;            // H, load inductor at this corner
    real r_tank;            // ohm, its series loss
    real c_par;             // F, fixed capacitance that does not follow cap_cmim
    real c_par_unit;        // F per code, the same for the bank's switches
    real c_mim;             // F, fixed MIM capacitance
    real c_mim_unit;        // F per code, the bank's MIM unit
    real g_loss;            // S, loss conductance at code 0
    real g_loss_unit;       // S per code

    // Input stage: transconductance from the pin, a resonance at f_input,
    // and the change of each per unit of cmim_scale
    real gm_peak;           // S
    real f_input;           // Hz
    real q_input;
    real gm_peak_mim;       // S
    real f_input_mim;       // Hz
    real q_input_mim;

    // Feedback from out to the input through the cascode: gm / (1 - F Z)
    real feedback_real;     // S
    real feedback_imag;     // S

    // Calibration tone: peak drain current into the tank
    real tone_current;      // A
    real tone_current_mim;  // A per unit of cmim_scale

    // Held level at 2.44 GHz against peak input at out, settled
    real detector_input[DETECTOR_POINTS];   // V peak at out
    real detector_level[DETECTOR_POINTS];   // V
    int  detector_points;

    // Hold chain: the pole with one hold tracking at a held level of 0.6 V and
    // its change with the level, and the pole with both holds on det
    real chain_tau_ns;
    real chain_slope_ns;    // ns per V
    real chain_tau_pair_ns;

    // Sampler and comparator, referred to the A-B difference at det
    real hold_share;        // of the held difference, kept at the swap
    real sampler_shift;     // V
    real comparator_offset; // V
    real ripple_ab;         // V, the chain deck's A-B ripple at the hold instants

    real noise_figure_db;   // at 2.44 GHz, from .noise

    // The corner's own passives against nominal
    real lspread;           // inductor scale
    real cmim_corner;       // MIM area capacitance over the kit's typical

    // Spread of the passives about the corner's own, and the error that the
    // holds keep in A - B, for one calibration
    real inductance_scale;
    real cmim_scale;
    real hold_error;        // V

    // Parameter file
    task automatic load_parameters();
        string file_name;
        string line;
        string name;
        real   value;
        int    handle;
        int    fields;
        int    count;
        int    input_count;
        int    level_count;

        if (!$value$plusargs("model_params=%s", file_name))
            $fatal(1, "naptune_model: no +model_params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0)
            $fatal(1, "naptune_model: cannot open %s", file_name);

        // a value left at this mark was never read
        l_tank = UNSET;
        r_tank = UNSET;
        c_par = UNSET;
        c_par_unit = UNSET;
        c_mim = UNSET;
        c_mim_unit = UNSET;
        g_loss = UNSET;
        g_loss_unit = UNSET;
        gm_peak = UNSET;
        f_input = UNSET;
        q_input = UNSET;
        gm_peak_mim = UNSET;
        f_input_mim = UNSET;
        q_input_mim = UNSET;
        feedback_real = UNSET;
        feedback_imag = UNSET;
        tone_current = UNSET;
        tone_current_mim = UNSET;
        chain_tau_ns = UNSET;
        chain_slope_ns = UNSET;
        chain_tau_pair_ns = UNSET;
        hold_share = UNSET;
        sampler_shift = UNSET;
        comparator_offset = UNSET;
        ripple_ab = UNSET;
        noise_figure_db = UNSET;
        lspread = UNSET;
        cmim_corner = UNSET;

        count = 0;
        input_count = 0;
        level_count = 0;
        // 'name value' lines, and comment lines that begin with #
        while ($fgets(line, handle) > 0) begin
            if (line.len() > 1 && line[0] != "#") begin
                fields = $sscanf(line, "%s %f", name, value);
                if (fields != 2)
                    $fatal(1, "naptune_model: unreadable line in %s: %s", file_name, line);
                count++;
                // Icarus can't match a string in a case statement
                if (name == "l_tank")
                    l_tank = value;
                else if (name == "r_tank")
                    r_tank = value;
                else if (name == "c_par")
                    c_par = value;
                else if (name == "c_par_unit")
                    c_par_unit = value;
                else if (name == "c_mim")
                    c_mim = value;
                else if (name == "c_mim_unit")
                    c_mim_unit = value;
                else if (name == "g_loss")
                    g_loss = value;
                else if (name == "g_loss_unit")
                    g_loss_unit = value;
                else if (name == "gm_peak")
                    gm_peak = value;
                else if (name == "f_input")
                    f_input = value;
                else if (name == "q_input")
                    q_input = value;
                else if (name == "gm_peak_mim")
                    gm_peak_mim = value;
                else if (name == "f_input_mim")
                    f_input_mim = value;
                else if (name == "q_input_mim")
                    q_input_mim = value;
                else if (name == "feedback_real")
                    feedback_real = value;
                else if (name == "feedback_imag")
                    feedback_imag = value;
                else if (name == "tone_current")
                    tone_current = value;
                else if (name == "tone_current_mim")
                    tone_current_mim = value;
                else if (name == "chain_tau_ns")
                    chain_tau_ns = value;
                else if (name == "chain_slope_ns")
                    chain_slope_ns = value;
                else if (name == "chain_tau_pair_ns")
                    chain_tau_pair_ns = value;
                else if (name == "hold_share")
                    hold_share = value;
                else if (name == "sampler_shift")
                    sampler_shift = value;
                else if (name == "comparator_offset")
                    comparator_offset = value;
                else if (name == "ripple_ab")
                    ripple_ab = value;
                else if (name == "noise_figure_db")
                    noise_figure_db = value;
                else if (name == "lspread")
                    lspread = value;
                else if (name == "cmim_corner")
                    cmim_corner = value;
                else if (name == "detector_input") begin
                    if (input_count == DETECTOR_POINTS)
                        $fatal(1, "naptune_model: more than %0d detector points", DETECTOR_POINTS);
                    detector_input[input_count] = value;
                    input_count++;
                end
                else if (name == "detector_level") begin
                    if (level_count == DETECTOR_POINTS)
                        $fatal(1, "naptune_model: more than %0d detector points", DETECTOR_POINTS);
                    detector_level[level_count] = value;
                    level_count++;
                end
                else
                    $fatal(1, "naptune_model: unknown parameter %s", name);
            end
        end
        $fclose(handle);

        // every name once, and the two detector columns
        if (l_tank == UNSET || r_tank == UNSET || c_par == UNSET
                || c_par_unit == UNSET || c_mim == UNSET || c_mim_unit == UNSET
                || g_loss == UNSET || g_loss_unit == UNSET || gm_peak == UNSET
                || f_input == UNSET || q_input == UNSET
                || gm_peak_mim == UNSET || f_input_mim == UNSET || q_input_mim == UNSET
                || feedback_real == UNSET || feedback_imag == UNSET
                || tone_current == UNSET || tone_current_mim == UNSET
                || chain_tau_ns == UNSET || chain_slope_ns == UNSET || chain_tau_pair_ns == UNSET
                || hold_share == UNSET
                || sampler_shift == UNSET || comparator_offset == UNSET || noise_figure_db == UNSET
                || ripple_ab == UNSET || lspread == UNSET || cmim_corner == UNSET)
            $fatal(1, "naptune_model: %s lacks a parameter", file_name);
        if (input_count < 4 || level_count != input_count)
            $fatal(1, "naptune_model: %s holds %0d detector inputs and %0d levels", file_name,
                input_count, level_count);
        detector_points = input_count;
        if (count != 28 + 2 * detector_points)
            $fatal(1, "naptune_model: %s holds %0d values, not every parameter once", file_name, count);
        for (int index = 1; index < detector_points; index++)
            if (detector_input[index] <= detector_input[index - 1])
                $fatal(1, "naptune_model: detector inputs must rise");
        if (l_tank <= 0.0 || gm_peak <= 0.0 || f_input <= 0.0 || chain_tau_ns <= 0.0
                || chain_tau_pair_ns <= 0.0 || hold_share <= 0.0 || lspread <= 0.0
                || cmim_corner <= 0.0 || ripple_ab < 0.0)
            $fatal(1, "naptune_model: a parameter that must be positive is not");

        // the spread of this run, its hold error, and an offset that replaces the sample's
        if (!$value$plusargs("inductance_scale=%f", inductance_scale))
            inductance_scale = 1.0;
        if (!$value$plusargs("cmim_scale=%f", cmim_scale))
            cmim_scale = 1.0;
        if (!$value$plusargs("hold_error=%f", hold_error))
            hold_error = 0.0;
        void'($value$plusargs("comparator_offset=%f", comparator_offset));
        if (inductance_scale <= 0.0 || cmim_scale <= 0.0 || at_cmim(gm_peak, gm_peak_mim) <= 0.0
                || at_cmim(f_input, f_input_mim) <= 0.0 || at_cmim(q_input, q_input_mim) < 0.0
                || at_cmim(tone_current, tone_current_mim) <= 0.0)
            $fatal(1, "naptune_model: the input stage or the tone runs out at cmim_scale %.4f", cmim_scale);
    endtask

    // A parameter of the input stage or the tone at this run's cap_cmim
    function automatic real at_cmim(input real value, input real slope);
        return value + slope * (cmim_scale - 1.0);
    endfunction

    // Tank capacitance and loss at a code, which may be fractional
    function automatic real tank_capacitance(input real setting);
        return c_par + setting * c_par_unit + cmim_scale * (c_mim + setting * c_mim_unit);
    endfunction

    function automatic real tank_loss(input real setting);
        return g_loss + setting * g_loss_unit;
    endfunction

    // Tank response |Z / (1 - F Z)|, where Z is (r + jwL) in parallel with C
    // and the loss, and F the feedback through the cascode
    function automatic real tank_response(input real setting, input real frequency);
        real omega;
        real inductance;
        real resistance;
        real denominator;
        real conductance;
        real susceptance;
        real magnitude;
        real z_real;
        real z_imag;

        omega = 2.0 * PI * frequency;
        inductance = l_tank * inductance_scale;
        resistance = r_tank * inductance_scale;
        denominator = resistance ** 2 + (omega * inductance) ** 2;
        conductance = tank_loss(setting) + resistance / denominator;
        susceptance = omega * tank_capacitance(setting) - omega * inductance / denominator;
        magnitude = conductance ** 2 + susceptance ** 2;
        z_real = conductance / magnitude;
        z_imag = -susceptance / magnitude;
        return $sqrt((z_real ** 2 + z_imag ** 2)
            / ((1.0 - (feedback_real * z_real - feedback_imag * z_imag)) ** 2
               + (feedback_real * z_imag + feedback_imag * z_real) ** 2));
    endfunction

    function automatic real transconductance(input real frequency);
        real detune;
        real centre;

        centre = at_cmim(f_input, f_input_mim);
        detune = frequency / centre - centre / frequency;
        return at_cmim(gm_peak, gm_peak_mim) / $sqrt(1.0 + (at_cmim(q_input, q_input_mim) * detune) ** 2);
    endfunction

    // Voltage gain from the RF pin to out
    function automatic real gain_db(input real setting, input real frequency);
        return 20.0 * $log10(transconductance(frequency) * tank_response(setting, frequency));
    endfunction

    // Inductance scale that puts the tank's resonance at the tone for a code.
    // With r = s * r0 and L = s * L0, B = 0 at w gives C = L0 / (s * (r0^2 + w^2 L0^2)).
    function automatic real inductance_scale_for(input real setting);
        real omega;

        omega = 2.0 * PI * TONE_HZ;
        return l_tank / (tank_capacitance(setting) * (r_tank ** 2 + (omega * l_tank) ** 2));
    endfunction

    // Frequency of the largest gain at a code from 1.8 to 3.3 GHz, on a 1 MHz
    // grid. A 10 MHz scan finds the peak and the 1 MHz points within one
    // scan step of it settle it, which keeps a calibration's 17 searches cheap.
    function automatic real peak_frequency(input real setting);
        real best_gain;
        real best_frequency;
        real centre;
        real frequency;
        real gain;

        best_gain = -1.0e9;
        best_frequency = 0.0;
        for (int step = 0; step <= 150; step++) begin
            frequency = 1.8e9 + step * 10.0e6;
            gain = gain_db(setting, frequency);
            if (gain > best_gain) begin
                best_gain = gain;
                best_frequency = frequency;
            end
        end
        centre = best_frequency;
        for (int step = -9; step <= 9; step++) begin
            frequency = centre + step * 1.0e6;
            if (frequency >= 1.8e9 && frequency <= 3.3e9 && step != 0) begin
                gain = gain_db(setting, frequency);
                if (gain > best_gain) begin
                    best_gain = gain;
                    best_frequency = frequency;
                end
            end
        end
        return best_frequency;
    endfunction

    // Detector level for a peak input, linear between the measured points and
    // along the last segment beyond them
    function automatic real detector_transfer(input real amplitude);
        int segment;

        segment = 0;
        while (segment < detector_points - 2 && amplitude > detector_input[segment + 1])
            segment++;
        return detector_level[segment] + (amplitude - detector_input[segment])
            * (detector_level[segment + 1] - detector_level[segment])
            / (detector_input[segment + 1] - detector_input[segment]);
    endfunction

    // Detector, holds and comparator in time
    real tone_amplitude;
    real detector;
    real hold_a;
    real hold_b;
    real comparator_input;

    // A tone level that replaces the tank's, set by the chain check; negative
    // leaves the tank in charge
    real forced_amplitude;

    // The holds start empty, as after power-up
    initial begin
        forced_amplitude = -1.0;
        load_parameters();
        hold_a = 0.0;
        hold_b = 0.0;
        decide = 1'b0;
    end

    // The hold's pole at its own level. The switch has least overdrive near
    // mid-rail, so the pole slows there; it is held above 1 ns where the
    // fitted line would run out.
    function automatic real chain_step(input real level);
        real tau;

        tau = chain_tau_ns + chain_slope_ns * (level - 0.6);
        return 1.0 - $exp(-STEP_NS / (tau > 1.0 ? tau : 1.0));
    endfunction

    // The tone level and det's level at it change only with the code, the
    // tone, a forced level and the spread scales that a bench may set, so
    // each step works them out again only then
    logic [3:0] level_code;
    logic       level_tone;
    real        level_forced;
    real        level_inductance;
    real        level_cmim;
    logic       level_known;
    initial level_known = 1'b0;

    // det itself settles within a few nanoseconds, so the one pole is the hold's
    always #(STEP_NS) begin
        if (!level_known || code !== level_code || tone_on !== level_tone || forced_amplitude != level_forced
                || inductance_scale != level_inductance || cmim_scale != level_cmim) begin
            if (forced_amplitude >= 0.0)
                tone_amplitude = forced_amplitude;
            else
                tone_amplitude = tone_on ? at_cmim(tone_current, tone_current_mim) * tank_response(real'(code), TONE_HZ) : 0.0;
            detector = detector_transfer(tone_amplitude);
            level_code = code;
            level_tone = tone_on;
            level_forced = forced_amplitude;
            level_inductance = inductance_scale;
            level_cmim = cmim_scale;
            level_known = 1'b1;
        end
        if (track_a && track_b) begin
            hold_a = hold_a + (detector - hold_a) * (1.0 - $exp(-STEP_NS / chain_tau_pair_ns));
            hold_b = hold_b + (detector - hold_b) * (1.0 - $exp(-STEP_NS / chain_tau_pair_ns));
        end else if (track_a)
            hold_a = hold_a + (detector - hold_a) * chain_step(hold_a);
        else if (track_b)
            hold_b = hold_b + (detector - hold_b) * chain_step(hold_b);
    end

    // After the swap the comparator sees the reversed difference, less the
    // share lost to the swap's own nodes. Both thresholds were measured at det,
    // so the offset is scaled with the same share. The hold error belongs to
    // the held difference, so it turns round with it.
    always @(posedge strobe) begin
        if (!swap)
            comparator_input = (hold_a - hold_b + hold_error + sampler_shift) - comparator_offset;
        else
            comparator_input = hold_share * (-(hold_a - hold_b + hold_error + sampler_shift) - comparator_offset);
        decide <= comparator_input > 0.0;
    end

endmodule
