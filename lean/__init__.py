"""LEAN: an output-capacitor-less LDO hard block for SKY130.

lean.trim is the production trim solver: one untrimmed reading in, a 5-bit trim code out.
"""
