// a parameter file of corner tt, for the carried-over critical charge
// critical charge: qcrit_n and qcrit_p of a test run, 7 seeds at tt
localparam string CORNER = "tt";
localparam real VDD_V = 1.2;
localparam integer QCRIT_SEEDS = 7;
localparam real QCRIT_N_MEAN_FC = 11.5;
localparam real QCRIT_N_SIGMA_FC = 0.25;
localparam real QCRIT_N_MIN_FC = 10.9;
localparam real QCRIT_P_MEAN_FC = 18.5;
localparam real QCRIT_P_SIGMA_FC = 0.5;
