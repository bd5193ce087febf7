* Bench clock
* 1 ns edges in four straight pieces, and corners every 1 ns from 2 to 14 ns after each edge where
* the circuit switches: ngspice puts a time point at every corner (design notes, simulation time)
Vclk clk_s 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 2n {vdd} 3n {vdd}
+ 4n {vdd} 5n {vdd} 6n {vdd} 7n {vdd} 8n {vdd} 9n {vdd} 10n {vdd} 11n {vdd} 12n {vdd} 13n {vdd}
+ 14n {vdd} {tclk/2} {vdd} {tclk/2+0.25n} {0.75*vdd} {tclk/2+0.5n} {0.5*vdd}
+ {tclk/2+0.75n} {0.25*vdd} {tclk/2+1n} 0 {tclk/2+2n} 0 {tclk/2+3n} 0 {tclk/2+4n} 0 {tclk/2+5n} 0
+ {tclk/2+6n} 0 {tclk/2+7n} 0 {tclk/2+8n} 0 {tclk/2+9n} 0 {tclk/2+10n} 0 {tclk/2+11n} 0
+ {tclk/2+12n} 0 {tclk/2+13n} 0 {tclk/2+14n} 0 {tclk} 0)
+ r=0 td={tfirst}
