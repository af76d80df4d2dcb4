| Row | Limit | Worst | Unit |
|---|---|---|---|
| a | b | c | d |
