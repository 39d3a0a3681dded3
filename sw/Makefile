# =============================================================================
# Makefile        anchorclock bring-up library
# =============================================================================
CC      := gcc
CFLAGS  := -O2 -Wall -Wextra -Werror -std=c11 -fPIC
BUILD   ?= ../build/sw

.PHONY: all clean

all: $(BUILD)/libanchorclock.so

$(BUILD)/libanchorclock.so: anchorclock.c anchorclock.h
	mkdir -p $(BUILD)
	$(CC) $(CFLAGS) -shared -o $@ anchorclock.c

clean:
	rm -rf $(BUILD)
