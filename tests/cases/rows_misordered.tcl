# deliberate test case of a misordered row: the m1 diode pair sits at the left end, so rows.py must refuse it

# pump down mirror, 8.5u x 2.8u units
set rows(pump_down) {
    dummy m1 m1 m7 m7 m7 m7 m7 m7
    m8 m8 m7 m7 m8 m8 dummy
}
