| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 2 mA | at most 60 | 30 | mV | ff_hot | 5 | 30 | met on the schematic |
| Efficiency at 1.5 mA | at least 52 | 54 | % | ss_cold | 54 | 60 | met on the schematic |
| Comparator offset sigma | at most 8 | 3.4 | mV | tt, sigma of 30 samples | 3.4 | 3.4 | met on the schematic |
| Efficiency at typical (stretch) | at least 66 | 60 | % | tt | 60 | 60 | missed on the schematic (stretch) |
| Mean output at 2 mA, every corner (main function) | at least 760, at most 840 | 820 | mV | ff_hot | 785 | 820 | met on the schematic |
| Model ripple against the transistors, \|model - transistors\| / transistors | at most 20 |  | % |  |  |  | not measured |
| Logic bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Dead time, phase A to B | at least 100, at most 400 | 179 | ps | ff_hot | 179 | 301.7 | met on the schematic |
| Bad toggles at a tie | at most 0 | 0 | count | ss_cold | 0 | 0 | met on the schematic |
| Start-up trip, every mismatch sample | at least 400, at most 600 | 421.5 | mV | ff_hot sample 2 | 421.5 | 520 | met on the schematic |
