Row deck with two cell counts
.param cells=2
.param cells=4
* ROW
.end
