# gmc_core device sizes, kept equal to the cells ota, ota_damp and gmc_core

# w is the SPICE width of one part, spread over nf fingers. parts counts the parts of a group in
# the unit transconductor (ota1, ota2, the replica) and damp_parts those in the damping one (ota3).
# rows splits a group over the three tail rows, bottom to top. The outer two rows must hold
# equal counts, so that every group keeps its centroid on the middle row.
set sizes [dict create \
    input        {device nfet_01v8     w 5.1   l 1.56 nf 1 parts 3 damp_parts 4} \
    load         {device pfet_01v8     w 5     l 2.6  nf 1 parts 9 damp_parts 12} \
    copy         {device pfet_01v8     w 5     l 2.6  nf 1 parts 3 damp_parts 4} \
    mirror       {device nfet_01v8     w 0.52  l 4.2  nf 1 parts 3 damp_parts 4} \
    tail         {device nfet_01v8     w 12    l 3    nf 2 parts 9 damp_parts 12 \
                  rows {3 3 3} damp_rows {4 4 4}} \
    cascode_p    {device pfet_01v8     w 10    l 0.5  nf 2 damp_w 13.33 damp_nf 4} \
    cascode_n    {device nfet_01v8_lvt w 4     l 0.5  nf 1 damp_w 5.33  damp_nf 2} \
    bias_sink    {device nfet_01v8     w 3     l 3    nf 1} \
    bias_p       {device pfet_01v8     w 0.5   l 4.5  nf 1} \
    bias_src     {device pfet_01v8     w 0.5   l 4.5  nf 1} \
    bias_n       {device nfet_01v8     w 0.42  l 14   nf 1} \
    diode        {device nfet_01v8     w 12    l 3    nf 2 parts 9 rows {3 3 3}} \
    dummy_input  {device nfet_01v8     w 5.1   l 1.56 nf 1 parts 3} \
    dummy_tail   {device nfet_01v8     w 12    l 3    nf 2 parts 9 rows {3 3 3}} \
]

# MIM capacitors (sky130_fd_pr__cap_mim_m3_1) with the whole capacitor's w and l. Each is cut
# along w into capacitor_units units of equal area, placed side by side in one row.
set capacitors [dict create \
    c1    {w 51.5 l 51.5} \
    c2    {w 43.6 l 43.6} \
    c_rep {w 44.82 l 44.82} \
]
set capacitor_units 2
