* detector RC line, taps at stages 24 and 29

.subckt tdc_det_line in tap24 tap29 pre_b vdd vss

Xstage1 in node1 pre_b vdd vss tdc_det_stage
Xstage2 node1 node2 pre_b vdd vss tdc_det_stage
Xstage3 node2 node3 pre_b vdd vss tdc_det_stage
Xstage4 node3 node4 pre_b vdd vss tdc_det_stage
Xstage5 node4 node5 pre_b vdd vss tdc_det_stage
Xstage6 node5 node6 pre_b vdd vss tdc_det_stage
Xstage7 node6 node7 pre_b vdd vss tdc_det_stage
Xstage8 node7 node8 pre_b vdd vss tdc_det_stage
Xstage9 node8 node9 pre_b vdd vss tdc_det_stage
Xstage10 node9 node10 pre_b vdd vss tdc_det_stage
Xstage11 node10 node11 pre_b vdd vss tdc_det_stage
Xstage12 node11 node12 pre_b vdd vss tdc_det_stage
Xstage13 node12 node13 pre_b vdd vss tdc_det_stage
Xstage14 node13 node14 pre_b vdd vss tdc_det_stage
Xstage15 node14 node15 pre_b vdd vss tdc_det_stage
Xstage16 node15 node16 pre_b vdd vss tdc_det_stage
Xstage17 node16 node17 pre_b vdd vss tdc_det_stage
Xstage18 node17 node18 pre_b vdd vss tdc_det_stage
Xstage19 node18 node19 pre_b vdd vss tdc_det_stage
Xstage20 node19 node20 pre_b vdd vss tdc_det_stage
Xstage21 node20 node21 pre_b vdd vss tdc_det_stage
Xstage22 node21 node22 pre_b vdd vss tdc_det_stage
Xstage23 node22 node23 pre_b vdd vss tdc_det_stage
Xstage24 node23 tap24 pre_b vdd vss tdc_det_stage
Xstage25 tap24 node25 pre_b vdd vss tdc_det_stage
Xstage26 node25 node26 pre_b vdd vss tdc_det_stage
Xstage27 node26 node27 pre_b vdd vss tdc_det_stage
Xstage28 node27 node28 pre_b vdd vss tdc_det_stage
Xstage29 node28 tap29 pre_b vdd vss tdc_det_stage

* load stages for tap29
Xstage30 tap29 node30 pre_b vdd vss tdc_det_stage
Xstage31 node30 node31 pre_b vdd vss tdc_det_stage

Cw_pre pre_b vss 10f $ wire estimate

.ends tdc_det_line
