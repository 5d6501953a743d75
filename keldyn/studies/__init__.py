# Studies of the cell library
