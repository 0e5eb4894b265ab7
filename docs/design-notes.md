# Brivane design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made
them and say whether they are schematic, extracted or model. Attempts at a row that stays unmet are
numbered per row.

