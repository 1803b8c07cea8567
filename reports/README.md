# reports

Short reports of the flow, each a generated file that names the command and
the run that made it.

| Report | Written by |
|---|---|
| aged.rst | `make invariants` (python3 -m egret.aged.invariants) |
| sampling.rst | `make sampling` (python3 -m egret.aged.sampling) |
| shift_proof.rst | `make proof` (python3 -m egret.aged proof), also in `make test` |
| stress.rst | python3 -m egret.stress report |

The fresh library's figures are in doc/datasheet.rst.
