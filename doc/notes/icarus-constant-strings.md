# String constants in Icarus parameter values

## 1 Design

The reset test builds its cases with generate loops and passes each case's EN level and clock mode as a one-character parameter.

## 2 Failure

Icarus 13 rejected the first two forms. Indexing a string literal in a parameter value (`"01x"[e]`) gave "Syntax error in parameter value assignment list", and a constant function with `codes.getc(index)` gave "Method getc is not a string method".

## 3 Fix

Constant functions with a case statement return each code, and Icarus evaluates them in the parameter values.
