# Duty detector decision offset

The first duty detector decided wrongly at 49% and 51% duty although its inputs differed by 3.5 to 7 mV. The comparator's two outputs drove a NAND latch directly. The input capacitance of the two NAND gates depends on the held state, so the comparator saw unequal loads and an offset of more than 3.5 mV that followed the previous decision.

Each comparator output now drives one inverter, and the inverters set a NOR latch. Both outputs see the same load whatever the held state, and every decision of benches/dutydet_tt.sp (49%, 49.5%, 50.5% and 51% in both chop states) is correct at tt.

A second problem in the same bench was the start value of the mux node. It started at 0.35 V while the selected average started at its settled value, and the charge shared through the transmission gate moved the average by about 1.3 mV. The bench now starts the mux node at the selected average.
