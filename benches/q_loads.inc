XLQ0 qload0 q0 vbench 0 sg13g2_inv_2
CWQ0 q0 0 10f
XLQ1 qload1 q1 vbench 0 sg13g2_inv_2
CWQ1 q1 0 10f
XLQ2 qload2 q2 vbench 0 sg13g2_inv_2
CWQ2 q2 0 10f
XLQ3 qload3 q3 vbench 0 sg13g2_inv_2
CWQ3 q3 0 10f
XLQ4 qload4 q4 vbench 0 sg13g2_inv_2
CWQ4 q4 0 10f
XLQ5 qload5 q5 vbench 0 sg13g2_inv_2
CWQ5 q5 0 10f
XLQ6 qload6 q6 vbench 0 sg13g2_inv_2
CWQ6 q6 0 10f
XLQ7 qload7 q7 vbench 0 sg13g2_inv_2
CWQ7 q7 0 10f
XLQ8 qload8 q8 vbench 0 sg13g2_inv_2
CWQ8 q8 0 10f
XLQ9 qload9 q9 vbench 0 sg13g2_inv_2
CWQ9 q9 0 10f
XLQ10 qload10 q10 vbench 0 sg13g2_inv_2
CWQ10 q10 0 10f
XLQ11 qload11 q11 vbench 0 sg13g2_inv_2
CWQ11 q11 0 10f
XLQ12 qload12 q12 vbench 0 sg13g2_inv_2
CWQ12 q12 0 10f
XLQ13 qload13 q13 vbench 0 sg13g2_inv_2
CWQ13 q13 0 10f
XLQ14 qload14 q14 vbench 0 sg13g2_inv_2
CWQ14 q14 0 10f
XLQ15 qload15 q15 vbench 0 sg13g2_inv_2
CWQ15 q15 0 10f
