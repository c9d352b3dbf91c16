# a wire-load table

| Row | Limit | Corner | Nominal | Doubled wires | Change | Doubled: status |
|---|---|---|---|---|---|---|
| eye_height | at least 25 | ss | 30.5 | 27.1 | -11.1 % | met |
| prbs | at most 0 | tt | 0 | 0 |  | met |
| prbs | at most 0 | ss | 2 | 3 |  | MISSED |

Lines after the table.
