# written by ronotasizer size from signoff/fdota_sky130.limits.toml; gate area 1812.0 um2
dict create \
    kit sky130 \
    cell fdota \
    ibias 1e-6 \
    vcm_fraction 0.565 \
    devices {
        M0    {l 2 nf 12}
        M1    {l 4 nf 24}
        M2    {l 4 nf 24}
        M3A   {l 8 nf 3}
        M4A   {l 8 nf 3}
        M3B   {l 4 nf 5}
        M4B   {l 4 nf 5}
        M5    {l 0.5 nf 4}
        M6    {l 0.5 nf 4}
        M7    {l 1 nf 4}
        M8    {l 1 nf 4}
        M9    {l 8 nf 2}
        M10   {l 8 nf 2}
        M11   {l 0.5 nf 2}
        M12   {l 0.5 nf 2}
        M13   {l 0.5 nf 2}
        M14   {l 0.5 nf 2}
        R1    {l 109}
        R2    {l 109}
        M15A  {l 2 nf 1}
        M15B  {l 2 nf 1}
        M16A  {l 2 nf 1}
        M16B  {l 2 nf 1}
        M17   {l 4 nf 2}
        M18   {l 4 nf 2}
        MB1   {l 2 nf 1}
        MB2   {l 2 nf 1}
        MB3   {l 8 nf 1}
        MB4   {l 8 nf 1}
        MB5   {l 8 nf 1}
        MB6   {l 2 nf 3}
        MB7   {l 4 nf 1}
        MB8   {l 0.5 nf 6}
        MB9   {l 8 nf 2}
        MB10  {l 16 nf 1}
        MB11  {l 1 nf 4}
        MC1   {type mim w 28 l 28}
        MC2   {type mim w 28 l 28}
    }
