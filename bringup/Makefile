CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Wpedantic -Werror
OUT ?= ../build/bringup

$(OUT)/mahclk_bringup: host.cpp mahclk_bringup.cpp mahclk_bringup.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -o $@ host.cpp mahclk_bringup.cpp
