# ---------------------------------------------------------------------------
# cochlea.tcl  Targets of the cochlea cascade for wranel size
# ---------------------------------------------------------------------------
# Peaks in Hz (tap 1, last tap), linear range in V peak at 1% HD3, capacitor
# budget in F for C1 and C2 of every stage and C_t, unit sizes in um.
#
# The budget of 66 pF gives C1 = C2 = 2 pF, half of the 132 pF point. On the
# schematic of cascade16 both points met every ac row at tt, ss and ff and
# over 30 samples, and the 2 pF point kept dr8_db at 49.09 dB or more with
# 0.83 uA against 1.53 uA (doc/dr.rst, section 5, run AK).

set targets {
    peaks        {7900 470}
    stages       16
    linear_range 0.0292
    cap_budget   66e-12
    q            1.0
    alpha        3.0
    unit {
        mos {w 4.0  l 4.0}
        mim {w 22.21 l 22.21}
        res {w 0.35 l 52.5}
    }
}
