"""File names, vector names and analysis settings of the benches, kept in one place."""

F0_HZ = 5.9e9
BAND_HZ = (5.85e9, 5.925e9)
WIDE_HZ = (0.1e9, 20e9)
Z0_OHM = 50.0
T0_K = 290.0

SP_WIDE_RAW = "sp_wide.raw"
SP_BAND_RAW = "sp_band.raw"
S_VECTORS = {(1, 1): "S_1_1", (1, 2): "S_1_2", (2, 1): "S_2_1", (2, 2): "S_2_2"}
FREQ = "frequency"

NOISE_RAW = "noise.raw"
INOISE = "inoise_spectrum"
NF_SWEEP_RAW = "nf_sweep.raw"
NF_SWEEP_MIN_POINTS = 10

TRAN_RAW = "tran.raw"
TIME = "time"
V_EMF = "v(vin)"
V_OUT = "v(vout)"
V_SUPPLY = "v(vcc)"
I_SUPPLY = "i(vcc)"
IC1 = "ic1"
# the x1 side and the helper collector diode are diode-connected, so Vce = Vbe there
VCE = ("vce_q1", "vce_q2", "vce_xn", "vce_qref", "vce_helper")
TRAN_PERIODS = 20
# supply power with no signal: the tone starts at 1 ns
TRAN_QUIET_WINDOW_S = (0.2e-9, 0.95e-9)

P1DB_GLOB = "p1db_*.raw"
P1DB_MIN_POINTS = 3

SPREAD_TEMPS_C = (-40, 27, 125)
SPREAD_SP_RAW = "spread_sp_{t}.raw"
SPREAD_OP_RAW = "spread_op_{t}.raw"
VBE_Q1 = "vbe_q1"
SPREAD_MIN_VBE_STEP_V = 1e-3

LE_ERROR_CSV = "le_error.csv"
LE_ERRORS_PCT = (-60, -50, -40, -30, -20, -10, 0, 10, 20, 30, 40)
S11_LIMIT_DB = -8.0
