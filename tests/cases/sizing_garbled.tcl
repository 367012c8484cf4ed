# written for the tests: a sizing dictionary whose devices list is cut off
dict create \
    kit sky130 \
    cell fdota \
    ibias 1e-6 \
    vcm_fraction 0.5 \
    devices {
        M0   {l 8   nf 16}
        M1   {l 4   nf 32
