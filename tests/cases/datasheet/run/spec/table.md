| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| span row | 0.9 to 1.1 | 0.943 | V | slow_cold imb_ff=50 | 0.943 | 1.0053 | met on the schematic |
| OTA loop phase margin while integrating | at least 60 | 83.85 | deg | tt | 83.85 | 83.85 | met on the schematic |
