* junctions that match tests/cases/wells_drawn.txt, written for the tests
.subckt loads VSS P TP1
XJP P VSS ddnwpsub ab=200p pb=100u
XJT1 TP1 VSS ddnwpsub ab=50p pb=30u $ one input pair's well
.ends
