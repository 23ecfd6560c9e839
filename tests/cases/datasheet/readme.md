# example

Text before the results, kept as it is.

## Results

<!-- begin results-run: an old note -->
An old sentence naming an old run.
<!-- end results-run -->

Prose between the blocks, kept as it is.

<!-- begin results-rows: an old note -->
| old | table |
|---|---|
<!-- end results-rows -->

<!-- begin results-review: an old note -->
An old paragraph with old figures, 9.99 % at ss_cold.
<!-- end results-review -->

Text after the results, kept as it is.
