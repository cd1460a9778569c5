swante_dom_and2_1 \dom_stage[0].cell  (.A(a), .B(a));
