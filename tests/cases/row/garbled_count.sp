Row deck with a garbled cell count
.param cells=eight
* ROW
.end
