* gx_bias feeding node ib as it feeds a source buffer and its cells, other outputs held at 1.0 V
Vref vref 0 {vref}
Xbias vdd 0 en enb vref ibx iby ibo iba ib ibc2 gx_bias
Vbx ibx 0 1.0
Vby iby 0 1.0
Vbo ibo 0 1.0
Vba iba 0 1.0
Vbc ibc2 0 1.0
