# a design record cut off in the middle of a table
[capacitor.sample]
width = 12.7
length = = 12.7
