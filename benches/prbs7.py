"""PRBS7 pattern: polynomial x^7 + x^6 + 1, seed all ones, period 127 bits.

The bits are the sequence of a Fibonacci register with taps at stages 7 and 6,
a[n] = a[n-7] xor a[n-6], starting from the seed a[0] .. a[6] = 1; a period
therefore opens with the run of seven ones, followed by the run of six zeros.
"""

PERIOD = 127


def prbs7_bits():
    bits = [1] * 7
    while len(bits) < PERIOD:
        bits.append(bits[-7] ^ bits[-6])
    return bits


if __name__ == "__main__":
    print("".join(str(bit) for bit in prbs7_bits()))
