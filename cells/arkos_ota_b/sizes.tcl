set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 6}
    tail   {device nfet_01v8_lvt w 8 l 2 units 3}
    degen  {device res_xhigh_po_0p35 w 0.35 l 13.5 units 6}
    source {device pfet_01v8_lvt w 8 l 2 units 6}
    pcasc  {device pfet_01v8_lvt w 16 l 6 units 2}
    ncasc  {device nfet_01v8_lvt w 4 l 4 units 1}
    mirror {device nfet_01v8_lvt w 4 l 4 units 2}
}

# nominal bias of the benches: currents per side in A, cascode margins in V
set bias {tail 1e-06 fold 7e-07 margin_p 0.15 margin_n 0.16}
