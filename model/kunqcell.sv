// Real-number model of the kunqcell 16-word by 16-bit SRAM macro.
`timescale 1ns / 1ps

module kunqcell (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        TM_WW,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    `include "kunqcell_params.svh"

    // PIN TIMING
    localparam real T_SETUP_NS = 0.5;
    localparam real T_HOLD_NS  = 0.3;
    localparam real T_WAKE_NS  = 8.0;

    // ACCESS TIME
    // RWL rises T_RWL_NS after CLK and N_REPLICA cells pull the replica bitline down at their
    // read current until the detector trips. SAE follows T_SAE_NS later and the sense amplifier
    // drives Q T_SENSE_NS after that. Units: fF V / uA = ns, uA ns / fF = V.
    localparam real T_REPLICA_NS = C_RBL_FF * (VDD_V - V_TRIP_V) / (N_REPLICA * I_READ_UA);
    localparam real T_SAE_AT_NS  = T_RWL_NS + T_REPLICA_NS + T_SAE_NS;
    localparam real T_ACCESS_NS  = T_SAE_AT_NS + T_SENSE_NS;
    localparam real V_SPLIT_V    = I_READ_UA * (T_SAE_AT_NS - T_WL_NS) / C_BL_FF;

    // STATE
    logic [15:0] word [0:15];
    bit   [15:0] weak_q [0:15];         // pull-up of q weak: a stored 1 flips in a weak write
    bit   [15:0] weak_qb [0:15];        // pull-up of qb weak: a stored 0 flips in a weak write
    real         qcrit_n_fc [0:15][0:15];
    real         qcrit_p_fc [0:15][0:15];
    logic        asleep;
    realtime     last_input_change = -1.0e9;
    realtime     last_ce_rise = -1.0e9;
    realtime     last_edge = -1.0e9;

    // POWER
    real energy_pj = 0.0;               // reads and writes so far
    real standby_ua;
    int  reads = 0;
    int  writes = 0;

    assign standby_ua = asleep ? I_SLEEP_UA : I_AWAKE_UA;

    // CRITICAL CHARGE
    // Over mismatch the critical charge is taken as normal, with the mean and sigma of the
    // QCRIT_SEEDS seeds that the qcrit row ran at this corner. Each cell draws its own pair at
    // time 0 from a fixed seed, so a run repeats. The normal tail reaches below the lowest seed.
    function automatic real normal_cdf(input real x);
        real t, z, erf_z;
        z = (x < 0.0 ? -x : x) / $sqrt(2.0);
        t = 1.0 / (1.0 + 0.3275911 * z);
        erf_z = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
                + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
        return x < 0.0 ? 0.5 * (1.0 - erf_z) : 0.5 * (1.0 + erf_z);
    endfunction

    // chance that a strike of charge_fc on the off PMOS (p_strike) or off NMOS drain upsets a cell
    function automatic real upset_chance(input real charge_fc, input bit p_strike);
        if (p_strike)
            return normal_cdf((charge_fc - QCRIT_P_MEAN_FC) / QCRIT_P_SIGMA_FC);
        return normal_cdf((charge_fc - QCRIT_N_MEAN_FC) / QCRIT_N_SIGMA_FC);
    endfunction

    integer seed = 20261225;

    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) % 1000000 + 1) / 1000001.0;
        u2 = ($unsigned($random(seed)) % 1000000) / 1000000.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    initial begin
        for (int w = 0; w < 16; w++) begin
            word[w] = 'x;
            for (int b = 0; b < 16; b++) begin
                qcrit_n_fc[w][b] = QCRIT_N_MEAN_FC + QCRIT_N_SIGMA_FC * gauss();
                qcrit_p_fc[w][b] = QCRIT_P_MEAN_FC + QCRIT_P_SIGMA_FC * gauss();
            end
        end
        asleep = 1'b1;
        Q = 'x;
    end

    // A strike on the node that holds the 1 (off NMOS drain) or the 0 (off PMOS drain) flips the
    // cell when its charge reaches that cell's critical charge.
    task automatic strike(input int w, input int bit_index, input real charge_fc, input bit p_strike);
        real qcrit;
        qcrit = p_strike ? qcrit_p_fc[w][bit_index] : qcrit_n_fc[w][bit_index];
        if (charge_fc >= qcrit)
            word[w][bit_index] = ~word[w][bit_index];
    endtask

    task automatic mark_weak(input int w, input int bit_index, input bit qb_side);
        if (qb_side)
            weak_qb[w][bit_index] = 1'b1;
        else
            weak_q[w][bit_index] = 1'b1;
    endtask

    // INPUT EVENTS
    always @(A, D, WE, TM_WW)
        last_input_change = $realtime;

    always @(CE) begin
        last_input_change = $realtime;
        if (CE === 1'b1) begin
            last_ce_rise = $realtime;
            asleep = 1'b0;
        end
    end

    // WEAK WRITE
    // Each bit that differs from the data flips only where the pull-up that holds its 1 is weak.
    function automatic logic [15:0] weak_written(input logic [15:0] stored, input logic [15:0] data,
                                                 input bit [15:0] q_weak, input bit [15:0] qb_weak);
        logic [15:0] result;
        for (int b = 0; b < 16; b++) begin
            if (stored[b] === data[b])
                result[b] = stored[b];
            else if (stored[b] === 1'b1)
                result[b] = q_weak[b] ? 1'b0 : 1'b1;
            else if (stored[b] === 1'b0)
                result[b] = qb_weak[b] ? 1'b1 : 1'b0;
            else
                result[b] = 1'bx;
        end
        return result;
    endfunction

    // ACCESS
    // The inputs are taken at the rising edge and judged once the hold window has passed, so a
    // change inside the window spoils the access. A spoilt read gives an unknown Q, and a spoilt
    // write leaves the word unknown (every word when the address itself is unknown).
    always @(posedge CLK) begin : access
        logic        ce_s, we_s, tm_s;
        logic [3:0]  a_s;
        logic [15:0] d_s;
        bit          spoilt;
        realtime     edge_at;

        edge_at = $realtime;
        last_edge = edge_at;
        ce_s = CE;
        we_s = WE;
        tm_s = TM_WW;
        a_s  = A;
        d_s  = D;
        spoilt = (edge_at - last_input_change < T_SETUP_NS) || (edge_at - last_ce_rise < T_WAKE_NS);

        if (ce_s === 1'b0) begin
            asleep = 1'b1;
            disable access;
        end

        if (ce_s !== 1'b1 || we_s !== 1'b1)
            Q = 'x;

        #(T_HOLD_NS);
        spoilt = spoilt || (last_input_change > edge_at);
        if (ce_s !== 1'b1 || (^({we_s, tm_s, a_s}) === 1'bx))
            spoilt = 1'b1;

        if (we_s === 1'b1 || (spoilt && we_s !== 1'b0)) begin
            writes++;
            energy_pj += E_WRITE_PJ;
            if ((^(a_s) === 1'bx))
                for (int w = 0; w < 16; w++) word[w] = 'x;
            else if (spoilt)
                word[a_s] = 'x;
            else if (tm_s === 1'b1)
                word[a_s] = weak_written(word[a_s], d_s, weak_q[a_s], weak_qb[a_s]);
            else
                word[a_s] = d_s;
        end

        if (we_s !== 1'b1) begin
            reads++;
            energy_pj += E_READ_PJ;
            #(T_ACCESS_NS - T_HOLD_NS);
            Q = (spoilt || (^(a_s) === 1'bx)) ? 'x : word[a_s];
        end
    end

endmodule
