Row deck without a cell count
* ROW
.end
