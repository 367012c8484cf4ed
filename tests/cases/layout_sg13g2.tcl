# an SG13G2 sizing taken from the SKY130 block, lengths clipped to the kit, with MiM output capacitors, for the layout tests
dict create \
    kit sg13g2 \
    cell fdota \
    ibias 1e-6 \
    vcm_fraction 0.5 \
    devices {
        M0    {l 2 nf 24}
        M1    {l 4 nf 24}
        M2    {l 4 nf 24}
        M3A   {l 6 nf 4}
        M4A   {l 6 nf 4}
        M3B   {l 4 nf 4}
        M4B   {l 4 nf 4}
        M5    {l 0.5 nf 2}
        M6    {l 0.5 nf 2}
        M7    {l 0.5 nf 4}
        M8    {l 0.5 nf 4}
        M9    {l 6 nf 2}
        M10   {l 6 nf 2}
        M11   {l 0.5 nf 2}
        M12   {l 0.5 nf 2}
        M13   {l 0.5 nf 2}
        M14   {l 0.5 nf 2}
        R1    {l 36}
        R2    {l 36}
        M15A  {l 2 nf 2}
        M15B  {l 2 nf 2}
        M16A  {l 2 nf 2}
        M16B  {l 2 nf 2}
        M17   {l 4 nf 2}
        M18   {l 4 nf 2}
        MB1   {l 2 nf 2}
        MB2   {l 2 nf 2}
        MB3   {l 6 nf 1}
        MB4   {l 6 nf 1}
        MB5   {l 6 nf 1}
        MB6   {l 2 nf 6}
        MB7   {l 4 nf 1}
        MB8   {l 0.5 nf 3}
        MB9   {l 6 nf 2}
        MB10  {l 10 nf 1}
        MB11  {l 0.5 nf 4}
        MC1   {type mim w 28 l 28}
        MC2   {type mim w 28 l 28}
    }
