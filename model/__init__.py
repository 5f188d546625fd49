"""Receiver model: conversion gain, noise factor and IIP3 from block runs at one corner."""
