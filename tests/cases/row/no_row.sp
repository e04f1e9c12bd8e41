Row deck with no place for its cells
.param cells=2
.end
