# Model bench variables named by code

The model bench's block deck stopped with "bad variable name 000_base_diff" once the difference gains were read at all eight codes.

Cause: the deck names each printed level after its setting, and the codes ga gb gc begin with a digit, which ngspice refuses as the start of a vector name.

Fix: each name takes a leading g (g000_base_diff), and the Python side reads the codes back under the same names.
