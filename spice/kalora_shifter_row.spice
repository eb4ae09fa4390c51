* Kalora shifter row, one level shifter per row line and per column line
.subckt kalora_shifter_row VDDD VDDA VSS ROW_SEL0 ROW_SEL1 ROW_SEL2 ROW_SEL3 ROW_SEL4
+ ROW_SEL5 ROW_SEL6 ROW_SEL7 ROW_SEL8 ROW_SEL9 ROW_SEL10 ROW_SEL11 ROW_SEL12 ROW_SEL13
+ ROW_SEL14 ROW_SEL15 ROW_SEL16 ROW_SEL17 ROW_SEL18 ROW_SEL19 ROW_SEL20 ROW_SEL21
+ ROW_SEL22 ROW_SEL23 ROW_SEL24 ROW_SEL25 ROW_SEL26 ROW_SEL27 ROW_SEL28 ROW_SEL29
+ ROW_SEL30 ROW_SEL31 COL_SEL0 COL_SEL1 COL_SEL2 COL_SEL3 COL_SEL4 COL_SEL5 COL_SEL6
+ COL_SEL7 COL_SEL8 COL_SEL9 COL_SEL10 COL_SEL11 COL_SEL12 COL_SEL13 COL_SEL14 COL_SEL15
+ COL_SEL16 COL_SEL17 COL_SEL18 COL_SEL19 COL_SEL20 COL_SEL21 COL_SEL22 COL_SEL23
+ COL_SEL24 COL_SEL25 COL_SEL26 COL_SEL27 COL_SEL28 COL_SEL29 COL_SEL30 COL_SEL31 ROW0
+ ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW16
+ ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30
+ ROW31 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14
+ COL15 COL16 COL17 COL18 COL19 COL20 COL21 COL22 COL23 COL24 COL25 COL26 COL27 COL28
+ COL29 COL30 COL31

* row lines
xrow0 ROW_SEL0 ROW0 VDDD VDDA VSS kalora_level_shifter
xrow1 ROW_SEL1 ROW1 VDDD VDDA VSS kalora_level_shifter
xrow2 ROW_SEL2 ROW2 VDDD VDDA VSS kalora_level_shifter
xrow3 ROW_SEL3 ROW3 VDDD VDDA VSS kalora_level_shifter
xrow4 ROW_SEL4 ROW4 VDDD VDDA VSS kalora_level_shifter
xrow5 ROW_SEL5 ROW5 VDDD VDDA VSS kalora_level_shifter
xrow6 ROW_SEL6 ROW6 VDDD VDDA VSS kalora_level_shifter
xrow7 ROW_SEL7 ROW7 VDDD VDDA VSS kalora_level_shifter
xrow8 ROW_SEL8 ROW8 VDDD VDDA VSS kalora_level_shifter
xrow9 ROW_SEL9 ROW9 VDDD VDDA VSS kalora_level_shifter
xrow10 ROW_SEL10 ROW10 VDDD VDDA VSS kalora_level_shifter
xrow11 ROW_SEL11 ROW11 VDDD VDDA VSS kalora_level_shifter
xrow12 ROW_SEL12 ROW12 VDDD VDDA VSS kalora_level_shifter
xrow13 ROW_SEL13 ROW13 VDDD VDDA VSS kalora_level_shifter
xrow14 ROW_SEL14 ROW14 VDDD VDDA VSS kalora_level_shifter
xrow15 ROW_SEL15 ROW15 VDDD VDDA VSS kalora_level_shifter
xrow16 ROW_SEL16 ROW16 VDDD VDDA VSS kalora_level_shifter
xrow17 ROW_SEL17 ROW17 VDDD VDDA VSS kalora_level_shifter
xrow18 ROW_SEL18 ROW18 VDDD VDDA VSS kalora_level_shifter
xrow19 ROW_SEL19 ROW19 VDDD VDDA VSS kalora_level_shifter
xrow20 ROW_SEL20 ROW20 VDDD VDDA VSS kalora_level_shifter
xrow21 ROW_SEL21 ROW21 VDDD VDDA VSS kalora_level_shifter
xrow22 ROW_SEL22 ROW22 VDDD VDDA VSS kalora_level_shifter
xrow23 ROW_SEL23 ROW23 VDDD VDDA VSS kalora_level_shifter
xrow24 ROW_SEL24 ROW24 VDDD VDDA VSS kalora_level_shifter
xrow25 ROW_SEL25 ROW25 VDDD VDDA VSS kalora_level_shifter
xrow26 ROW_SEL26 ROW26 VDDD VDDA VSS kalora_level_shifter
xrow27 ROW_SEL27 ROW27 VDDD VDDA VSS kalora_level_shifter
xrow28 ROW_SEL28 ROW28 VDDD VDDA VSS kalora_level_shifter
xrow29 ROW_SEL29 ROW29 VDDD VDDA VSS kalora_level_shifter
xrow30 ROW_SEL30 ROW30 VDDD VDDA VSS kalora_level_shifter
xrow31 ROW_SEL31 ROW31 VDDD VDDA VSS kalora_level_shifter

* column lines
xcol0 COL_SEL0 COL0 VDDD VDDA VSS kalora_level_shifter
xcol1 COL_SEL1 COL1 VDDD VDDA VSS kalora_level_shifter
xcol2 COL_SEL2 COL2 VDDD VDDA VSS kalora_level_shifter
xcol3 COL_SEL3 COL3 VDDD VDDA VSS kalora_level_shifter
xcol4 COL_SEL4 COL4 VDDD VDDA VSS kalora_level_shifter
xcol5 COL_SEL5 COL5 VDDD VDDA VSS kalora_level_shifter
xcol6 COL_SEL6 COL6 VDDD VDDA VSS kalora_level_shifter
xcol7 COL_SEL7 COL7 VDDD VDDA VSS kalora_level_shifter
xcol8 COL_SEL8 COL8 VDDD VDDA VSS kalora_level_shifter
xcol9 COL_SEL9 COL9 VDDD VDDA VSS kalora_level_shifter
xcol10 COL_SEL10 COL10 VDDD VDDA VSS kalora_level_shifter
xcol11 COL_SEL11 COL11 VDDD VDDA VSS kalora_level_shifter
xcol12 COL_SEL12 COL12 VDDD VDDA VSS kalora_level_shifter
xcol13 COL_SEL13 COL13 VDDD VDDA VSS kalora_level_shifter
xcol14 COL_SEL14 COL14 VDDD VDDA VSS kalora_level_shifter
xcol15 COL_SEL15 COL15 VDDD VDDA VSS kalora_level_shifter
xcol16 COL_SEL16 COL16 VDDD VDDA VSS kalora_level_shifter
xcol17 COL_SEL17 COL17 VDDD VDDA VSS kalora_level_shifter
xcol18 COL_SEL18 COL18 VDDD VDDA VSS kalora_level_shifter
xcol19 COL_SEL19 COL19 VDDD VDDA VSS kalora_level_shifter
xcol20 COL_SEL20 COL20 VDDD VDDA VSS kalora_level_shifter
xcol21 COL_SEL21 COL21 VDDD VDDA VSS kalora_level_shifter
xcol22 COL_SEL22 COL22 VDDD VDDA VSS kalora_level_shifter
xcol23 COL_SEL23 COL23 VDDD VDDA VSS kalora_level_shifter
xcol24 COL_SEL24 COL24 VDDD VDDA VSS kalora_level_shifter
xcol25 COL_SEL25 COL25 VDDD VDDA VSS kalora_level_shifter
xcol26 COL_SEL26 COL26 VDDD VDDA VSS kalora_level_shifter
xcol27 COL_SEL27 COL27 VDDD VDDA VSS kalora_level_shifter
xcol28 COL_SEL28 COL28 VDDD VDDA VSS kalora_level_shifter
xcol29 COL_SEL29 COL29 VDDD VDDA VSS kalora_level_shifter
xcol30 COL_SEL30 COL30 VDDD VDDA VSS kalora_level_shifter
xcol31 COL_SEL31 COL31 VDDD VDDA VSS kalora_level_shifter
.ends kalora_shifter_row
