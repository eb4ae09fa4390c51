* Kalora DAC top level, wiring only

.subckt kalora_dac VDDA VDDD VSS VREFH VREFL IBIAS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUT

* The kit draws each device's mismatch as its instance is expanded. The bias, buffer,
* trim DAC and array come first, in the order of the mid-code search deck and the
* model's block decks, so that one seed gives them the same sample in every deck.
* The buffer comes ahead of the array, so that a deck of the buffer alone still
* draws the buffer's sample.

* bias, unity-gain buffer and its offset trim
xbias IBIAS VBP VCP VBN VCN VDDA VSS kalora_bias
xbuffer VDDA VSS TAP_OUT VOUT VOUT TRIM_SEL TRIM_MID VBP VCP VBN VCN kalora_buffer
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM_LO TRIM_HI TRIM_SEL TRIM_MID VBP VCP VDDA VSS
+ kalora_trim_dac

* string and switch matrix
xarray VREFH VREFL ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14
+ ROW15 ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30
+ ROW31 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 COL16
+ COL17 COL18 COL19 COL20 COL21 COL22 COL23 COL24 COL25 COL26 COL27 COL28 COL29 COL30 COL31 TAP_OUT
+ TRIM_LO TRIM_HI VSS kalora_array

* input register and decoders on VDDD
xlogic CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ROW_SEL0 ROW_SEL1 ROW_SEL2 ROW_SEL3 ROW_SEL4 ROW_SEL5
+ ROW_SEL6 ROW_SEL7 ROW_SEL8 ROW_SEL9 ROW_SEL10 ROW_SEL11 ROW_SEL12 ROW_SEL13 ROW_SEL14 ROW_SEL15
+ ROW_SEL16 ROW_SEL17 ROW_SEL18 ROW_SEL19 ROW_SEL20 ROW_SEL21 ROW_SEL22 ROW_SEL23 ROW_SEL24
+ ROW_SEL25 ROW_SEL26 ROW_SEL27 ROW_SEL28 ROW_SEL29 ROW_SEL30 ROW_SEL31 COL_SEL0 COL_SEL1 COL_SEL2
+ COL_SEL3 COL_SEL4 COL_SEL5 COL_SEL6 COL_SEL7 COL_SEL8 COL_SEL9 COL_SEL10 COL_SEL11 COL_SEL12
+ COL_SEL13 COL_SEL14 COL_SEL15 COL_SEL16 COL_SEL17 COL_SEL18 COL_SEL19 COL_SEL20 COL_SEL21
+ COL_SEL22 COL_SEL23 COL_SEL24 COL_SEL25 COL_SEL26 COL_SEL27 COL_SEL28 COL_SEL29 COL_SEL30
+ COL_SEL31 VDDD VSS kalora_logic

* row and column lines to VDDA
xshifters VDDD VDDA VSS ROW_SEL0 ROW_SEL1 ROW_SEL2 ROW_SEL3 ROW_SEL4 ROW_SEL5 ROW_SEL6 ROW_SEL7
+ ROW_SEL8 ROW_SEL9 ROW_SEL10 ROW_SEL11 ROW_SEL12 ROW_SEL13 ROW_SEL14 ROW_SEL15 ROW_SEL16 ROW_SEL17
+ ROW_SEL18 ROW_SEL19 ROW_SEL20 ROW_SEL21 ROW_SEL22 ROW_SEL23 ROW_SEL24 ROW_SEL25 ROW_SEL26
+ ROW_SEL27 ROW_SEL28 ROW_SEL29 ROW_SEL30 ROW_SEL31 COL_SEL0 COL_SEL1 COL_SEL2 COL_SEL3 COL_SEL4
+ COL_SEL5 COL_SEL6 COL_SEL7 COL_SEL8 COL_SEL9 COL_SEL10 COL_SEL11 COL_SEL12 COL_SEL13 COL_SEL14
+ COL_SEL15 COL_SEL16 COL_SEL17 COL_SEL18 COL_SEL19 COL_SEL20 COL_SEL21 COL_SEL22 COL_SEL23
+ COL_SEL24 COL_SEL25 COL_SEL26 COL_SEL27 COL_SEL28 COL_SEL29 COL_SEL30 COL_SEL31 ROW0 ROW1 ROW2
+ ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW16 ROW17 ROW18 ROW19
+ ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31 COL0 COL1 COL2 COL3 COL4
+ COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 COL16 COL17 COL18 COL19 COL20 COL21
+ COL22 COL23 COL24 COL25 COL26 COL27 COL28 COL29 COL30 COL31 kalora_shifter_row
.ends kalora_dac
