# ---------------------------------------------------------------------------
# cochlea.tcl  Targets of the cochlea cascade for wranel size
# ---------------------------------------------------------------------------
# Peaks in Hz (tap 1, last tap), linear range in V peak at 1% HD3, capacitor
# budget in F for C1 and C2 of every stage and C_t, unit sizes in um.

set targets {
    peaks        {7900 470}
    stages       16
    linear_range 0.0292
    cap_budget   132e-12
    q            1.0
    alpha        3.0
    unit {
        mos {w 4.0  l 4.0}
        mim {w 22.21 l 22.21}
        res {w 0.35 l 52.5}
    }
}
