* gorse_wellbreak_9 schematic: ties and rails only, with no NWell across it
.subckt gorse_wellbreak_9 VDD VSS
*.PININFO VDD:B VSS:B
.ends gorse_wellbreak_9
