* register outputs as DC levels for trim code {code}, through the buffers' output resistance
VT0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
RT0 t0 trim0 1k
RT1 t1 trim1 1k
RT2 t2 trim2 1k
RT3 t3 trim3 1k
RT4 t4 trim4 1k
