# written by ronotasizer size from signoff/fdota_sg13g2.limits.toml; gate area 1372.0 um2
dict create \
    kit sg13g2 \
    cell fdota \
    ibias 1e-6 \
    vcm_fraction 0.53 \
    devices {
        M0    {l 4 nf 24}
        M1    {l 1 nf 72}
        M2    {l 1 nf 72}
        M3A   {l 4 nf 6}
        M4A   {l 4 nf 6}
        M3B   {l 4 nf 8}
        M4B   {l 4 nf 8}
        M5    {l 0.5 nf 2}
        M6    {l 0.5 nf 2}
        M7    {l 0.5 nf 1}
        M8    {l 0.5 nf 1}
        M9    {l 4 nf 1}
        M10   {l 4 nf 1}
        M11   {l 1 nf 2}
        M12   {l 1 nf 2}
        M13   {l 1 nf 2}
        M14   {l 1 nf 2}
        R1    {l 30}
        R2    {l 30}
        M15A  {l 4 nf 2}
        M15B  {l 4 nf 2}
        M16A  {l 4 nf 2}
        M16B  {l 4 nf 2}
        M17   {l 4 nf 4}
        M18   {l 4 nf 4}
        MB1   {l 4 nf 2}
        MB2   {l 4 nf 2}
        MB3   {l 4 nf 2}
        MB4   {l 4 nf 2}
        MB5   {l 4 nf 1}
        MB6   {l 4 nf 2}
        MB7   {l 6 nf 1}
        MB8   {l 0.5 nf 2}
        MB9   {l 4 nf 8}
        MB10  {l 6 nf 1}
        MB11  {l 0.5 nf 4}
        MC1   {l 4 nf 20}
        MC2   {l 4 nf 20}
    }
