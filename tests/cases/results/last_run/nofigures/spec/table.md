| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA differential loop in the phi2 configuration with its real load; extracted core | at least 60 | 88.56 | deg | ff_hot | 88.56 | 98.753 | met |
