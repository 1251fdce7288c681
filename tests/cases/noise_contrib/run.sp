* A made-up run deck: four slices on the one extracted cell.
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 OP0 ON0 slice
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI Q2 QB2 OP2 ON2 slice
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 OP3 ON3 slice
.control
op
.endc
