* ----------------------------------------------------------------------------
* startup_prediction.inc   bias prediction of the start-up stand-in
* ----------------------------------------------------------------------------

.param ic_q7_typical = 5.0e-04  ic_q5_typical = 2.5e-04  ic_qa_typical = 1.0e-05
