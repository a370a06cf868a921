"""Constants of the production trim procedure."""

# detector constant c = a / n, fitted at the typical corner from the shift
# (5.884 mV) and the rfout peak (51.44 mV) in the procedure's windows of
# `signoff sim signoff/lna.toml detect --corner tt --samples 0` on the
# extracted core with the counted s and d wiring
DETECTOR_CONSTANT = 0.4933

# G_typ, the gain that the procedure aims at: its own reading at code 8 on the
# typical corner at 27 C and 1.8 V (14.2304 dB), from `signoff sim
# signoff/lna.toml trim --corner tt` with the constant above, on the same
# netlist. S21 from sp at that code reads 14.2493 dB
G_TYP_DB = 14.230

TONE_DBM = -30.0
PROCEDURE_TEMP_C = 27.0
PROCEDURE_VDD = 1.8

# a code's reads: atest with the tone off over 5 to 20 ns, then the tone from
# 20 ns, and atest once it has settled, over the READ_NS that end READ_END_NS
# after the tone starts. The tone-on level is then within 0.001 dB of its
# level 500 ns after the tone
TONE_START_NS = 20
TONE_OFF_READ_NS = (5, 20)
READ_END_NS = 150
READ_NS = 25
RUN_NS = TONE_START_NS + READ_END_NS
TONE_ON_READ_NS = (RUN_NS - READ_NS, RUN_NS)
