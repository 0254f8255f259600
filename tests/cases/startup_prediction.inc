* ----------------------------------------------------------------------------
* startup_prediction.inc   bias prediction of the start-up stand-in
* ----------------------------------------------------------------------------

.param tail_typical = 5.0e-04  ie_q3_typical = 2.5e-04  ic_qa_typical = 1.0e-05  rest_typical = 2.0e-05
