# Design notes

Each entry is a design failure met while building the channel, with its cause and its fix. Figures name the run that showed them and are from the schematic unless they say otherwise.

