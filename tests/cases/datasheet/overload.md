# Overload sweep

## Overload

| corner | overload (uA) | overload (dBm) |
|---|---|---|
| ss_cold | ≥ 2400 | ≥ +8.1 |
| ff_hot | 1200 | +5.1 |
