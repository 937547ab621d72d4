set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 4}
    tail   {device nfet_01v8_lvt w 1 l 8 units 1}
    source {device pfet_01v8_lvt w 1 l 16 units 2}
    pcasc  {device pfet_01v8_lvt w 2 l 1 units 1}
    ncasc  {device nfet_01v8_lvt w 1 l 1 units 1}
    mirror {device nfet_01v8_lvt w 1 l 16 units 2}
}

# nominal bias of the benches: currents per side in A, cascode margins in V
set bias {tail 1.09e-07 fold 1.5e-07 margin_p 0.25 margin_n 0.25}
