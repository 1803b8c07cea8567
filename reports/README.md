# reports

Short reports of the flow, each naming the run that made it. The steps built
so far write none; the fresh library's figures are in doc/datasheet.rst.
