# Junction areas lost to the kit's scale option

The kit's model library sets `.option scale=1.0u`, so instance geometry is read in microns. Junction areas written with SI suffixes (`ad=0.1218p pd=1.42u`) were scaled a second time to about 1e-25 m², and every junction disappeared without a warning. It showed up as a Cp/Cu of the DAC that was too low to be true. Every cell now writes `ad`, `as`, `pd` and `ps` as plain numbers in um² and um, which `@m...[ad]` confirms.
