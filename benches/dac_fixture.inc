* Kalora test fixture: supplies, references, bias, trim pins and load

* levels above the listed cells
.include ../spice/kalora_dac.spice
.include ../spice/kalora_shifter_row.spice

* supplies; each bench brings its own VDDA source
* The logic rail's node must not be called vddd: ngspice replaces a node that shares a
* parameter's name with the parameter once it is passed two subcircuit levels down.
vddd logic_supply 0 {vddd}

* references, through the output resistance of the chip's reference buffers
vrefh refh_source 0 1.274
rrefh refh_source vrefh 10
vrefl refl_source 0 0.25
rrefl refl_source vrefl 10

* bias current into the pin, from its own supply so that VDDA current is the DAC's alone
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 5u
rbias_shunt bias_supply ibias 100meg

* static trim pins at logic-rail levels, through the trim register's output resistance
vtrim0 trim0_src 0 {vddd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1_src 0 {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_src 0 {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3_src 0 {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4_src 0 {vddd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim5 trim5_src 0 {vddd * floor(trim_code / 32)}
rtrim0 trim0_src trim0 500
rtrim1 trim1_src trim1 500
rtrim2 trim2_src trim2 500
rtrim3 trim3_src trim3 500
rtrim4 trim4_src trim4 500
rtrim5 trim5_src trim5 500

* output load
cload vout 0 50p
rload vout 0 20k

xdac vdda logic_supply 0 vrefh vrefl ibias clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ trim0 trim1 trim2 trim3 trim4 trim5 vout kalora_dac
