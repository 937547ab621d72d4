set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 4}
    source {device pfet_01v8_lvt w 1 l 16 units 2}
    pcasc  {device pfet_01v8_lvt w 2 l 1 units 1}
}
