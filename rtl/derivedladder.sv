// ----------------------------------------------------------------------------
// derivedladder.sv   real-number model of the elliptic Gm-C filter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module derivedladder #(
    parameter real   STEP_NS          = 0.02,
    parameter string CHARACTERISATION = "derivedladder.char",
    parameter real   CLOAD            = 1.0e-12,
    parameter real   IREF_MIN         = 5.0e-6
) (
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  ITUNE,
    input  real  IREF,
    input  logic RANGE,
    output real  VCM,
    input  real  VDD,
    input  real  VSS
);

    // ========================================================================
    // Characterisation
    // ========================================================================

    // Tuning law of one cell at each characterised ITUNE, the low range's
    // points first, the high range's from first_high on
    real tune_current [$];
    real tune_gm      [$];
    real tune_tau     [$];
    real tune_go      [$];
    real tune_a3      [$];
    real tune_r1      [$];
    real tune_r2      [$];
    real tune_r3      [$];
    real tune_r4      [$];
    int  first_high;

    // Ladder, as differential values: a capacitor pair of C per side is C/2
    // across, a series element pair of R per side is 2 R. The series
    // elements follow the tuning law.
    real c_node [1:4];
    real r_lead [1:4];
    real c_wire [1:4];
    real c_bridge;
    real c_direct;
    real c_in_cell;
    real c_out_cell;
    real vcm_ratio;
    real tau_cm;

    // Ladder values in the order of ladder_value
    localparam int VALUES = 13;
    real ladder_value [VALUES];

    function automatic string value_name(input int index);
        case (index)
            0:  return "c1";
            1:  return "c2";
            2:  return "c3";
            3:  return "c4";
            4:  return "cbridge";
            5:  return "cwire1";
            6:  return "cwire2";
            7:  return "cwire3";
            8:  return "cwire4";
            9:  return "cin_cell";
            10: return "cout_cell";
            11: return "vcm_ratio";
            default: return "tau_cm";
        endcase
    endfunction

    function automatic int value_index(input string key);
        for (int k = 0; k < VALUES; k++)
            if (key == value_name(k))
                return k;
        return -1;
    endfunction

    initial read_characterisation();

    task automatic read_characterisation();
        int    file;
        int    count;
        int    range_index;
        int    index;
        int    high_seen;
        bit    seen [VALUES];
        string line;
        string key;
        real   value;
        real   current, gm_point, tau_point, go_point, a3_point;
        real   r1_point, r2_point, r3_point, r4_point;

        file = $fopen(CHARACTERISATION, "r");
        if (file == 0)
            $fatal(1, "derivedladder: cannot open %s", CHARACTERISATION);
        high_seen = 0;
        for (int k = 0; k < VALUES; k++)
            seen[k] = 1'b0;
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
                continue;

            // tuning point: range, ITUNE, gm, tau, go, a3, series elements
            if (key == "point") begin
                count = $sscanf(line, "%s %d %g %g %g %g %g %g %g %g %g", key, range_index,
                                current, gm_point, tau_point, go_point, a3_point,
                                r1_point, r2_point, r3_point, r4_point);
                if (count != 11 || range_index < high_seen || range_index > 1
                        || !(current > 0.0 && gm_point > 0.0 && tau_point > 0.0
                             && go_point >= 0.0 && a3_point >= 0.0
                             && r1_point > 0.0 && r2_point > 0.0
                             && r3_point > 0.0 && r4_point > 0.0))
                    $fatal(1, "derivedladder: %s: bad point '%s'", CHARACTERISATION, line);
                if (range_index == 1 && high_seen == 0) begin
                    high_seen = 1;
                    first_high = tune_current.size();
                end
                if (tune_current.size() > (high_seen == 1 ? first_high : 0)
                        && !(current > tune_current[tune_current.size() - 1]))
                    $fatal(1, "derivedladder: %s: ITUNE not rising at '%s'", CHARACTERISATION, line);
                tune_current.push_back(current);
                tune_gm.push_back(gm_point);
                tune_tau.push_back(tau_point);
                tune_go.push_back(go_point);
                tune_a3.push_back(a3_point);
                tune_r1.push_back(r1_point);
                tune_r2.push_back(r2_point);
                tune_r3.push_back(r3_point);
                tune_r4.push_back(r4_point);
                continue;
            end

            // ladder value
            if ($sscanf(line, "%s %g", key, value) != 2 || !(value >= 0.0))
                $fatal(1, "derivedladder: %s: bad line '%s'", CHARACTERISATION, line);
            index = value_index(key);
            if (index < 0)
                $fatal(1, "derivedladder: %s: unknown key '%s'", CHARACTERISATION, key);
            ladder_value[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < VALUES; k++)
            if (!seen[k])
                $fatal(1, "derivedladder: %s lacks '%s'", CHARACTERISATION, value_name(k));
        for (int k = 1; k <= 4; k++) begin
            c_node[k] = ladder_value[k - 1];
            c_wire[k] = ladder_value[k + 4];
        end
        c_bridge   = ladder_value[4];
        c_in_cell  = ladder_value[9];
        c_out_cell = ladder_value[10];
        vcm_ratio  = ladder_value[11];
        tau_cm     = ladder_value[12];

        if (high_seen == 0 || first_high < 2 || tune_current.size() - first_high < 2)
            $fatal(1, "derivedladder: %s needs two tuning points a range", CHARACTERISATION);
        for (int k = 1; k <= 4; k++)
            if (!(c_node[k] > 0.0))
                $fatal(1, "derivedladder: %s: node %0d needs a capacitor",
                       CHARACTERISATION, k);
        if (!(c_bridge > 0.0 && vcm_ratio > 0.0 && tau_cm > 0.0))
            $fatal(1, "derivedladder: %s: bridge, VCM ratio and CM time must be positive",
                   CHARACTERISATION);
    endtask

    // ========================================================================
    // Tuning law
    // ========================================================================

    // Log-log interpolation between characterised points. Below the first
    // point gm falls in proportion to ITUNE, as it does in weak inversion;
    // above the last it is held.
    real gm, tau, go, a3;
    bit  warned_span;

    task automatic tune(input bit upper, input real current);
        int  low;
        int  last;
        real share;
        low  = upper ? first_high : 0;
        last = upper ? tune_current.size() - 1 : first_high - 1;
        if (current <= tune_current[low]) begin
            share = current > 0.0 ? current / tune_current[low] : 0.0;
            gm  = tune_gm[low] * share;
            tau = tune_tau[low];
            go  = tune_go[low];
            a3  = tune_a3[low];
            elements_at(low, low, 0.0);
            return;
        end
        if (current >= tune_current[last]) begin
            gm  = tune_gm[last];
            tau = tune_tau[last];
            go  = tune_go[last];
            a3  = tune_a3[last];
            elements_at(last, last, 0.0);
            return;
        end
        while (tune_current[low + 1] < current)
            low++;
        share = $ln(current / tune_current[low]) / $ln(tune_current[low + 1] / tune_current[low]);
        gm  = between(tune_gm[low],  tune_gm[low + 1],  share);
        tau = between(tune_tau[low], tune_tau[low + 1], share);
        go  = between(tune_go[low],  tune_go[low + 1],  share);
        a3  = tune_a3[low] + share * (tune_a3[low + 1] - tune_a3[low]);
        elements_at(low, low + 1, share);
    endtask

    task automatic elements_at(input int low, input int high, input real share);
        r_lead[1] = between(tune_r1[low], tune_r1[high], share);
        r_lead[2] = between(tune_r2[low], tune_r2[high], share);
        r_lead[3] = between(tune_r3[low], tune_r3[high], share);
        r_lead[4] = between(tune_r4[low], tune_r4[high], share);
    endtask

    function automatic real between(input real low, input real high, input real share);
        if (low <= 0.0 || high <= 0.0)
            return low + share * (high - low);
        return low * $exp(share * $ln(high / low));
    endfunction

    // ========================================================================
    // Cell
    // ========================================================================

    // Output current of one cell before its folding pole. Each pair sees
    // the sum x of the cell's inputs; the cubic is held at its peak beyond
    // the point where it would turn back.
    real x_peak;

    function real drive(input real x);
        if (x > x_peak)
            x = x_peak;
        else if (x < -x_peak)
            x = -x_peak;
        return gm * (x - a3 * x * x * x);
    endfunction

    // ========================================================================
    // Ladder state equations
    // ========================================================================

    // Node voltages are named after the prototype's states (V1, I2, V3, I4).
    // Behind each node's series resistor sits the voltage of its MIM pair,
    // and each cell's current passes its folding pole (fold1 to fold5).
    real v1, i2, v3, i4;
    real mim1, mim2, mim3, mim4;
    real bridge;
    real fold1, fold2, fold3, fold4, fold5;
    real v_cm;
    real c_total [1:4];
    real step_s;
    bit  biased;
    bit  range_known;
    bit  warned_range;
    real tuned_current;
    real tuned_reference;
    logic tuned_range;

    // step over the time constant of each state
    real k_fold, k_mim1, k_mim2, k_mim3, k_mim4, k_bridge, k_out, k_cm;
    real g1, g3, g_sum, g_i2;

    initial begin
        step_s = STEP_NS * 1.0e-9;
        mim1   = 0.0;
        mim2   = 0.0;
        mim3   = 0.0;
        mim4   = 0.0;
        bridge = 0.0;
        i4     = 0.0;
        fold1  = 0.0;
        fold2  = 0.0;
        fold3  = 0.0;
        fold4  = 0.0;
        fold5  = 0.0;
        warned_span   = 1'b0;
        warned_range  = 1'b0;
        tuned_current = -1.0;
        #0;

        // node capacitance: the MIM pair with the cells' own input and
        // output capacitance beside it
        c_total[1] = c_node[1] + c_wire[1] + 2.0 * c_out_cell + 2.0 * c_in_cell;
        c_total[2] = c_node[2] + c_wire[2] + c_out_cell + 2.0 * c_in_cell;
        c_total[3] = c_node[3] + c_wire[3] + c_out_cell + 2.0 * c_in_cell;
        c_total[4] = c_node[4];
        c_direct   = CLOAD / 2.0 + c_wire[4] + c_out_cell + 2.0 * c_in_cell;
        k_bridge = step_s / c_bridge;
        k_out    = step_s / c_direct;
        k_cm     = step_s / tau_cm;
        check_step();
        v_cm     = (INP + INN) / 2.0;

        forever begin
            #(STEP_NS);
            retune();
            advance();
        end
    end

    // The states are stepped explicitly, which is stable below twice the
    // shortest time constant and accurate to a few tenths of a percent in
    // cut-off at a fifth of it
    task check_step();
        real shortest;
        shortest = tau_cm;
        foreach (tune_tau[k])
            shortest = tune_tau[k] < shortest ? tune_tau[k] : shortest;
        foreach (tune_current[k]) begin
            elements_at(k, k, 0.0);
            for (int n = 1; n <= 4; n++)
                shortest = c_total[n] * r_lead[n] < shortest ? c_total[n] * r_lead[n] : shortest;
            shortest = c_bridge * (r_lead[1] + r_lead[3]) < shortest
                     ? c_bridge * (r_lead[1] + r_lead[3]) : shortest;
            shortest = c_direct * r_lead[4] < shortest ? c_direct * r_lead[4] : shortest;
        end
        if (step_s > shortest / 5.0)
            $fatal(1, "derivedladder: STEP_NS %g is over a fifth of the shortest time constant, %g ns",
                   STEP_NS, shortest * 1.0e9);
    endtask

    // Bias, looked up again only when ITUNE, IREF or RANGE moves
    task retune();
        bit upper;
        if (ITUNE == tuned_current && IREF == tuned_reference && RANGE === tuned_range)
            return;
        tuned_current   = ITUNE;
        tuned_reference = IREF;
        tuned_range     = RANGE;
        range_known     = RANGE === 1'b0 || RANGE === 1'b1;
        upper           = RANGE === 1'b1;
        biased          = IREF >= IREF_MIN;
        tune(upper, biased ? ITUNE : 0.0);
        if (!biased)
            go = 0.0;
        k_fold = step_s / tau;
        k_mim1 = step_s / (c_total[1] * r_lead[1]);
        k_mim2 = step_s / (c_total[2] * r_lead[2]);
        k_mim3 = step_s / (c_total[3] * r_lead[3]);
        k_mim4 = step_s / (c_total[4] * r_lead[4]);
        x_peak = a3 > 0.0 ? 1.0 / $sqrt(3.0 * a3) : 1.0e30;
        g1     = 2.0 * go + 1.0 / r_lead[1];
        g3     = go + 1.0 / r_lead[3];
        g_sum  = g1 + g3;
        g_i2   = go + 1.0 / r_lead[2];
        if (!range_known && !warned_range) begin
            $display("derivedladder: warning: RANGE is %b, outputs are not a number", RANGE);
            warned_range = 1'b1;
        end
        if (biased && !warned_span
                && (ITUNE < tune_current[upper ? first_high : 0]
                    || ITUNE > tune_current[upper ? tune_current.size() - 1 : first_high - 1])) begin
            $display("derivedladder: warning: ITUNE %g A outside the characterised span", ITUNE);
            warned_span = 1'b1;
        end
    endtask

    task advance();
        real vin, s1, s3, i_bridge, lead4;

        // node voltages: I2 and I4 alone, V1 and V3 together through the
        // bridging pair, whose current runs from V1 to V3
        vin = INP - INN;
        i2  = (fold3 + mim2 / r_lead[2]) / g_i2;
        s1  = fold1 + fold2 + mim1 / r_lead[1];
        s3  = fold4 + mim3 / r_lead[3];
        v1  = (s1 + s3 + g3 * bridge) / g_sum;
        v3  = v1 - bridge;
        i_bridge = s1 - g1 * v1;
        lead4 = (i4 - mim4) / r_lead[4];

        // cells on their inputs: (IN, -V1) and (IN, -I2) drive V1,
        // (V1, -V3) drives I2, (I2, -I4) drives V3, (V3, -I4) drives I4
        fold1 += k_fold * (drive(vin - v1) - fold1);
        fold2 += k_fold * (drive(vin - i2) - fold2);
        fold3 += k_fold * (drive(v1 - v3)  - fold3);
        fold4 += k_fold * (drive(i2 - i4)  - fold4);
        fold5 += k_fold * (drive(v3 - i4)  - fold5);

        // capacitors
        mim1   += k_mim1 * (v1 - mim1);
        mim2   += k_mim2 * (i2 - mim2);
        mim3   += k_mim3 * (v3 - mim3);
        mim4   += k_mim4 * (i4 - mim4);
        bridge += k_bridge * i_bridge;
        i4     += k_out * (fold5 - go * i4 - lead4);

        // output common mode follows the sensed input common mode while
        // the CMFB is biased
        if (biased)
            v_cm += k_cm * ((INP + INN) / 2.0 - v_cm);

        OUTP = range_known ? v_cm + i4 / 2.0 : 0.0 / 0.0;
        OUTN = range_known ? v_cm - i4 / 2.0 : 0.0 / 0.0;
        VCM  = VSS + vcm_ratio * (VDD - VSS);
    endtask

endmodule
