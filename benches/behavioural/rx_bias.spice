* rx_bias behavioural twin (bench model, not IP): IREF terminated in 30 kohm to VSS
* (0.6 V at 20 uA); every IB_* output an ideal 20 uA source from VDD, with no
* compliance limit, no mismatch and no supply or temperature dependence.
.subckt rx_bias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS
Rref IREF VSS 30k
I1 VDD IB_CTLE1 20u
I2 VDD IB_CTLE2 20u
I3 VDD IB_PID 20u
I4 VDD IB_PIE 20u
I5 VDD IB_PIM 20u
I6 VDD IB_TD0 20u
I7 VDD IB_TD1 20u
I8 VDD IB_TE0 20u
I9 VDD IB_TE1 20u
I10 VDD IB_TM 20u
.ends rx_bias
