set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 8}
    tail   {device nfet_01v8_lvt w 4 l 2 units 4}
    degen  {device res_xhigh_po_0p35 w 0.35 l 10 units 2}
    source {device pfet_01v8_lvt w 16 l 2 units 6}
    pcasc  {device pfet_01v8_lvt w 16 l 2 units 2}
    ncasc  {device nfet_01v8_lvt w 4 l 2 units 1}
    mirror {device nfet_01v8_lvt w 4 l 2 units 4}
}

# nominal bias of the benches: currents per side in A, cascode margins in V
set bias {tail 4e-06 fold 2.5e-06 margin_p 0.14 margin_n 0.16}
