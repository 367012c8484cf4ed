# written by the first-cut calculation in the SKY130 fdota datasheet (section Sizing); ronotasizer size will write this file later
dict create \
    kit sky130 \
    cell fdota \
    ibias 1e-6 \
    vcm_fraction 0.5 \
    devices {
        M0   {l 2  nf 8}
        M1   {l 12 nf 16}
        M2   {l 12 nf 16}
        M3A  {l 20 nf 8}
        M4A  {l 20 nf 8}
        M3B  {l 4  nf 1}
        M4B  {l 4  nf 1}
        M5   {l 1  nf 2}
        M6   {l 1  nf 2}
        M7   {l 1  nf 2}
        M8   {l 1  nf 2}
        M9   {l 20 nf 3}
        M10  {l 20 nf 3}
        M11  {l 1  nf 1}
        M12  {l 1  nf 1}
        M13  {l 1  nf 1}
        M14  {l 1  nf 1}
        M15  {l 2  nf 1}
        M16  {l 2  nf 1}
        M17  {l 4  nf 1}
        M18  {l 4  nf 1}
        MB1  {l 2  nf 1}
        MB2  {l 2  nf 1}
        MB3  {l 20 nf 1}
        MB4  {l 20 nf 1}
        MB5  {l 20 nf 1}
        MB6  {l 2  nf 1}
        MB7  {l 20 nf 1}
        MB8  {l 1  nf 1}
        MB9  {l 20 nf 2}
        MB10 {l 20 nf 1}
        MB11 {l 1  nf 1}
    }
