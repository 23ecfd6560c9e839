# example

Text before the results, kept as it is.

## Pins

| pin | kind | use |
|---|---|---|
| VDD, VSS | supply | kept as it is |
| IBIAS | analog in | 10 uA (8 to 12 uA) sourced into the pin; a full-range falling step leaves OUT within an old figure |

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
