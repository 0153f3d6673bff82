# A sample report (a test input of tests/test_routability.py)

| block | status |
|---|---|
| x | unmet |

## Goals

| goal | target | measured | status |
|---|---|---|---|
| the first goal | 75 % | 80 % | met |
| the second goal | 180 s | 200 s | unmet |

## After

| goal | target | measured | status |
|---|---|---|---|
| not a goals table | 1 | 2 | unmet |
