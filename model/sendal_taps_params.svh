// Nominal design values of the model, written by python3 -m sendal.model.
// The model bench writes its own file at each corner from its runs.
localparam real RF_A = 8000.0;
localparam real RF_B = 2000.0;
localparam real CF = 6e-11;
localparam real RIN = 15000.0;
localparam real I_UNIT = 2.5e-06;
localparam real A0 = 10000.0;
localparam real GBW_HZ = 3000000.0;
localparam real K3 = 0.0;
localparam real K5 = 0.0;
localparam real KT2 = 0.0;
localparam real KT4 = 0.0;
localparam real DELTA_S = 0.0;
localparam real DELAY_S = 0.0;
localparam real NOISE_WHITE = 4e-08;
localparam real NOISE_CORNER_HZ = 100.0;
localparam longint unsigned NOISE_SEED = 64'd1;
// Constants rather than localparams, because Icarus 13 takes no unpacked array parameters
const real W_N [1:32] = '{
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0
};
const real W_P [1:32] = '{
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0
};
